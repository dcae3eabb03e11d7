CELLS := caltide_ldo caltide_tcgen caltide_trimdac caltide_rbias caltide_ring caltide_d2s
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout layout-png test unit signoff clock pending record compensation ring-law crossings clean \
	model-test model model-records model-samples startup-record plots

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

# the drawn generator; Magic leaves EXTBlock off its resistors, so KLayout adds it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/caltide_tcgen.gds build/layout/caltide_tcgen.spice

build/layout/caltide_tcgen.gds: layout/caltide_tcgen.tcl layout/caltide_tcgen_extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/caltide_tcgen.tcl < /dev/null > build/layout/caltide_tcgen.log 2>&1
	@grep '^caltide_tcgen:' build/layout/caltide_tcgen.log || { grep -i error build/layout/caltide_tcgen.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/caltide_tcgen_extblock.py build/layout/caltide_tcgen_magic.gds $@ caltide_tcgen

# the extraction that the benches simulate; Magic drops the npn's selft=0, without which its transient
# stalls at timestep too small (fast_hot, code 127), so it is put back
build/layout/caltide_tcgen.spice: build/layout/caltide_tcgen.gds build/xschem/caltide_tcgen.spice
	signoff extract signoff/caltide_tcgen.toml caltide_tcgen
	sed '/ npn13g2 /s/$$/ selft=0/' build/extracted/caltide_tcgen.spice > $@
	@grep -q ' npn13g2 .*selft=0$$' $@ || { echo "no npn13g2 in $@"; rm -f $@; exit 1; }

layout-png: build/layout/caltide_tcgen.gds
	$(KLAYOUT_PYTHON) layout/caltide_tcgen_png.py $< doc/caltide_tcgen_layout.png

unit: model-test
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

# the real-number model's testbench, on the case that tests/cases/make_model_case.py writes
model-test: | build/model
	iverilog -g2012 -Wall -I model -o build/model/caltide_tb.vvp model/caltide.sv model/caltide_tb.sv
	vvp -n build/model/caltide_tb.vvp +caltide_params=tests/cases/model_case.par \
	  +expected=tests/cases/model_case_expected.txt > build/model/caltide_tb.log 2>&1; \
	  status=$$?; cat build/model/caltide_tb.log; [ $$status -eq 0 ] && grep -q '^caltide_tb: PASS' build/model/caltide_tb.log

build/model:
	mkdir -p $@

signoff: netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending || true

test: netlists unit signoff pending

clock: netlists layout
	signoff sim signoff/caltide.toml clock --corner tt

model: netlists layout
	signoff sim signoff/caltide.toml model --corner tt

# records of longer runs, failures included
record: netlists layout
	-signoff run signoff/caltide.toml
	{ echo "Written by make record: build/signoff/caltide/spec/table.md of signoff run signoff/caltide.toml."; echo; \
	  cat build/signoff/caltide/spec/table.md; } > runs/signoff_table.md

compensation: netlists layout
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

ring-law: netlists layout
	{ echo "Written by make ring-law: signoff sim of the bench ring_law at each corner."; \
	  for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/caltide.toml ring_law --corner $$corner --out build/signoff/ring_law.$$corner; \
	  done; \
	  for corner in tt slow_cold fast_hot; do \
	    echo; echo "$$corner: tail_ua temp_c freq_mhz dev_pct swing_v diode_share ring_tail_headroom_v"; \
	    awk -f benches/ring_law_table.awk build/signoff/ring_law.$$corner/spec/ring_law/$$corner/run.log; \
	  done; } > runs/ring_law.txt 2>&1

# the model's trim curve, temperature curve and trim search at every code, each corner from its own block runs
MODEL_RECORDS := trim_curve temperature_curve trim_search
model-records: netlists layout
	{ echo "Written by make model-records: signoff sim of the bench model_records (python3 -m caltide.model --records) at each corner."; \
	  for corner in tt slow_cold fast_hot; do \
	    signoff sim signoff/caltide.toml model_records --corner $$corner --out build/signoff/model_records.$$corner; \
	  done; } 2>&1 | sed 's#$(CURDIR)/##g' > runs/model_records.txt
	for record in $(MODEL_RECORDS); do \
	  { echo "Written by make model-records: $$record.txt of python3 -m caltide.model --records at each corner."; \
	    for corner in tt slow_cold fast_hot; do \
	      echo; cat build/signoff/model_records.$$corner/spec/model_records/$$corner/$$record.txt \
	        || echo "$$corner: no record, the bench failed (runs/model_records.txt)"; \
	    done; } > runs/model_$$record.txt 2>&1; \
	done

# the model's drift with the generator of each of 30 mismatch samples, at tt
model-samples: netlists layout
	{ echo "Written by make model-samples: signoff sim of the bench model_samples at tt"; \
	  echo "(python3 -m caltide.model --generator-samples 30), then its samples.txt."; echo; \
	  signoff sim signoff/caltide.toml model_samples --corner tt --out build/signoff/model_samples.tt; echo; \
	  cat build/signoff/model_samples.tt/spec/model_samples/tt/samples.txt; } 2>&1 | sed 's#$(CURDIR)/##g' > runs/model_samples_tt.txt

# the crossings of transistors against passives, from a configuration that CI does not run
crossings: netlists layout
	for corner in ss_bcs ff_wcs ff_hot_low; do \
	  { for bench in ldo_loop trimdac ref_release bias_loop ring_law clock; do \
	      signoff sim crossings/caltide_crossings.toml $$bench --corner $$corner --out build/signoff/crossings.$$bench.$$corner; \
	    done; } > build/crossings.$$corner.txt 2>&1 & \
	done; wait
	{ echo "Written by make crossings: signoff sim of each bench of crossings/caltide_crossings.toml at each crossing."; \
	  for corner in ss_bcs ff_wcs ff_hot_low; do echo; cat build/crossings.$$corner.txt; done; } > runs/crossings.txt

# the power-up waveform at tt for the datasheet, every 20th time point
startup-record: netlists layout
	signoff sim signoff/caltide.toml startup --corner tt --out build/signoff/record.startup > build/record.startup.txt 2>&1
	{ echo "Written by make startup-record: time, v(clk), v(vdd12) and v(vddh) of signoff sim signoff/caltide.toml startup at tt,"; \
	  echo "every 20th time point of its startup.txt."; \
	  awk 'NR % 20 == 1 {print $$1, $$2, $$4, $$6}' build/signoff/record.startup/spec/startup/tt/startup.txt; } > runs/startup_tt.txt

# the datasheet's plots, from the records in runs/
plots:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
