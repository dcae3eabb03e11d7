CELLS := caltide_ldo caltide_tcgen caltide_trimdac caltide_rbias caltide_ring caltide_d2s
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test unit signoff clock pending record compensation ring-law crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem leaves the top .subckt commented unless top_is_subckt is set
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

unit:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending || true

test: netlists unit signoff pending

clock: netlists
	signoff sim signoff/caltide.toml clock --corner tt

# records of longer runs, failures included
record: netlists
	-signoff run signoff/caltide.toml
	{ echo "Written by make record: build/signoff/caltide/spec/table.md of signoff run signoff/caltide.toml."; echo; \
	  cat build/signoff/caltide/spec/table.md; } > runs/signoff_table.md

compensation: netlists
	signoff sim signoff/caltide.toml clock --corner tt --out build/signoff/compensation.clock > build/compensation.clock.txt 2>&1 & \
	signoff sim signoff/caltide.toml uncompensated --corner tt --out build/signoff/compensation.uncompensated > build/compensation.uncompensated.txt 2>&1; \
	wait
	$(MAKE) runs/compensation_tt.txt

# the summary lists every point that ran, so a point that stopped still shows the others
runs/compensation_tt.txt: build/compensation.clock.txt build/compensation.uncompensated.txt
	{ echo "Written by make compensation: signoff sim of the benches clock and uncompensated at tt,"; \
	  echo "then python3 -m caltide.summary over their run folders."; echo; \
	  cat build/compensation.clock.txt; echo; cat build/compensation.uncompensated.txt; echo; \
	  $(PYTHON) -m caltide.summary build/signoff/compensation.clock/spec/clock/tt \
	    build/signoff/compensation.uncompensated/spec/uncompensated/tt; } | sed 's#$(CURDIR)/##g' > $@

ring-law: netlists
	{ echo "Written by make ring-law: signoff sim of the bench ring_law at each corner."; \
	  for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/caltide.toml ring_law --corner $$corner --out build/signoff/ring_law.$$corner; \
	  done; \
	  for corner in tt slow_cold fast_hot; do \
	    echo; echo "$$corner: tail_ua temp_c freq_mhz dev_pct swing_v diode_share ring_tail_headroom_v"; \
	    awk -f benches/ring_law_table.awk build/signoff/ring_law.$$corner/spec/ring_law/$$corner/run.log; \
	  done; } > runs/ring_law.txt 2>&1

# the crossings of transistors against passives, from a configuration that CI does not run
crossings: netlists
	{ echo "Written by make crossings: signoff sim of each bench of crossings/caltide_crossings.toml at each crossing."; \
	  for corner in ss_bcs ff_wcs ff_hot_low; do \
	    for bench in ldo_loop trimdac ref_release bias_loop ring_law clock; do \
	      signoff sim crossings/caltide_crossings.toml $$bench --corner $$corner --out build/signoff/crossings.$$bench.$$corner; \
	    done; \
	  done; } > runs/crossings.txt 2>&1

clean:
	rm -rf build
