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
	reltol step-limits swing-offsets ring-sizes generator-fit \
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

# whole-macro points at several step limits against the step_limit bench's reference, failures too
step-limits: netlists layout
	-signoff sim signoff/caltide.toml step_limits --corner tt --out build/signoff/step_limits.tt > build/step_limits.tt.txt 2>&1
	$(MAKE) runs/step_limits_tt.txt

runs/step_limits_tt.txt: build/step_limits.tt.txt
	{ echo "Written by make step-limits: signoff sim of the bench step_limits at tt, then its command.log. Figures"; \
	  echo "without a prefix are the clock bench's own settings, the others those of --limits (method_limit_)."; echo; \
	  cat build/step_limits.tt.txt; echo; cat build/signoff/step_limits.tt/spec/step_limits/tt/command.log; } \
	  | sed 's#$(CURDIR)/##g' > $@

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
	-printf '%s\n' tt slow_cold fast_hot | xargs -P 3 -I{} sh -c 'signoff sim signoff/caltide.toml ring_law --corner {} \
	  --out build/signoff/ring_law.{} > build/ring_law.{}.txt 2>&1'
	{ echo "Written by make ring-law: signoff sim of the bench ring_law at each corner, then the rows of"; \
	  echo "benches/ring_law_table.awk and one row a tail current from benches/ring_law_summary.awk."; \
	  for corner in tt slow_cold fast_hot; do \
	    echo; cat build/ring_law.$$corner.txt; \
	    echo; echo "$$corner: tail_ua temp_c freq_mhz dev_pct swing_v diode_share ring_tail_headroom_v k_ratio"; \
	    awk -f benches/ring_law_table.awk build/signoff/ring_law.$$corner/spec/ring_law/$$corner/run.log; \
	    echo; awk -f benches/ring_law_table.awk build/signoff/ring_law.$$corner/spec/ring_law/$$corner/run.log \
	      | awk -f benches/ring_law_summary.awk; \
	  done; } 2>&1 | sed 's#$(CURDIR)/##g' > runs/ring_law.txt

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
	  { for bench in ldo_loop trimdac tcgen_alone ref_release bias_loop ring_law clock; do \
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

# ring sizing variants at tt, each a sed on the ring's netlist alone, from a configuration that CI does not run
# the replica in rbias keeps its own load, so a ring load weaker than the replica's sets the cell's low level below VBP
RING_SIZES := as_built pairs_x4 loads_narrow pairs_x4_loads_narrow
RING_PAIRS_X4 := /^XMP[123][AB] /s/w=6u l=0.5u ng=3/w=24u l=0.5u ng=12/
RING_LOADS_NARROW := /^XM[DB][123][AB] /s/w=3.6u l=1u/w=3u l=1u/
RING_SED_as_built :=
RING_SED_pairs_x4 := $(RING_PAIRS_X4)
RING_SED_loads_narrow := $(RING_LOADS_NARROW)
RING_SED_pairs_x4_loads_narrow := $(RING_PAIRS_X4);$(RING_LOADS_NARROW)

ring-sizes: netlists layout
	$(foreach variant,$(RING_SIZES),rm -rf build/sizing/$(variant) && mkdir -p build/sizing/$(variant) && \
	  cp $(NETLISTS) build/sizing/$(variant)/ && \
	  sed -e '$(RING_SED_$(variant))' build/xschem/caltide_ring.spice > build/sizing/$(variant)/caltide_ring.spice &&) true
	@for variant in $(filter-out as_built,$(RING_SIZES)); do \
	  ! cmp -s build/xschem/caltide_ring.spice build/sizing/$$variant/caltide_ring.spice || \
	    { echo "the sed of $$variant changed nothing"; exit 1; }; \
	done
	-printf '%s\n' $(RING_SIZES) | xargs -P 3 -I{} sh -c 'signoff sim sizing/caltide_ring_sizes.toml ring_law --corner tt \
	  -D variant={} --out build/signoff/sizing.{} > build/sizing/{}.txt 2>&1'
	{ echo "Written by make ring-sizes: signoff sim of the bench ring_law of sizing/caltide_ring_sizes.toml at tt for the"; \
	  echo "built ring and each variant, whose sed on the ring's netlist is listed below, then the rows of"; \
	  echo "benches/ring_law_table.awk and one row a tail current from benches/ring_law_summary.awk."; echo; \
	  $(foreach variant,$(RING_SIZES),echo "$(variant): sed '$(RING_SED_$(variant))'";) \
	  for variant in $(RING_SIZES); do \
	    log=build/signoff/sizing.$$variant/spec/ring_law/tt/run.log; \
	    echo; cat build/sizing/$$variant.txt; \
	    echo; echo "$$variant: tail_ua temp_c freq_mhz dev_pct swing_v diode_share ring_tail_headroom_v k_ratio"; \
	    awk -f benches/ring_law_table.awk $$log; \
	    echo; awk -f benches/ring_law_table.awk $$log | awk -f benches/ring_law_summary.awk; \
	  done; } 2>&1 | sed 's#$(CURDIR)/##g' > runs/ring_sizes.txt

# one point at tt at the configuration's reltol and at 1e-3, for the choice of reltol
reltol: netlists layout
	{ echo "Written by make reltol: signoff sim of the bench reltol (python3 -m caltide.tolerance) at tt."; echo; \
	  signoff sim signoff/caltide.toml reltol --corner tt --out build/signoff/reltol.tt; } 2>&1 | sed 's#$(CURDIR)/##g' > runs/reltol_tt.txt

# the model's trimmed curves for a range of V_OFF at the corners and crossings, against tt's, and at V_OFF = 0
# against the whole macro's curves in the clock records
OFFSET_CORNERS := tt slow_cold fast_hot
OFFSET_CROSSINGS := ss_bcs ff_wcs ff_hot_low
offsets_of = build/signoff/offsets.$(1)/spec/model_offsets/$(1)/offsets.txt

# three benches at a time with two workers each: with one, the estimate's 58 ring runs a corner outlast 30 minutes
swing-offsets: netlists layout
	-printf '%s\n' $(OFFSET_CORNERS) | CALTIDE_WORKERS=2 xargs -P 3 -I{} sh -c 'signoff sim signoff/caltide.toml \
	  model_offsets --corner {} --out build/signoff/offsets.{} > build/offsets.{}.txt 2>&1'
	-printf '%s\n' $(OFFSET_CROSSINGS) | CALTIDE_WORKERS=2 xargs -P 3 -I{} sh -c 'signoff sim crossings/caltide_crossings.toml \
	  model_offsets --corner {} --out build/signoff/offsets.{} > build/offsets.{}.txt 2>&1'
	{ echo "Written by make swing-offsets: signoff sim of the bench model_offsets (python3 -m caltide.model --swing-offsets)"; \
	  echo "at each corner of signoff/caltide.toml and each crossing of crossings/caltide_crossings.toml, then"; \
	  echo "python3 -m caltide.estimate over their offsets.txt and the clock lines of runs/clock_corners.txt and runs/crossings.txt."; \
	  for corner in $(OFFSET_CORNERS) $(OFFSET_CROSSINGS); do echo; cat build/offsets.$$corner.txt; done; \
	  for corner in $(OFFSET_CORNERS) $(OFFSET_CROSSINGS); do echo; cat $(call offsets_of,$$corner); done; echo; \
	  $(PYTHON) -m caltide.estimate $(foreach corner,$(OFFSET_CORNERS) $(OFFSET_CROSSINGS),$(corner)=$(call offsets_of,$(corner))) \
	    MACRO=runs/clock_corners.txt MACRO=runs/crossings.txt; } 2>&1 | sed 's#$(CURDIR)/##g' > runs/swing_offsets.txt

# the generator's variants through the model at the three corners, ranked, from the schematic as built
fit_of = build/signoff/fit.$(1)/spec/generator_fit/$(1)/fit.txt

generator-fit: netlists layout
	-printf '%s\n' tt slow_cold fast_hot | xargs -P 3 -I{} sh -c 'signoff sim signoff/caltide.toml generator_fit --corner {} \
	  --out build/signoff/fit.{} > build/fit.{}.txt 2>&1'
	{ echo "Written by make generator-fit: signoff sim of the bench generator_fit (python3 -m caltide.fit) at each corner,"; \
	  echo "then python3 -m caltide.fit --rank over their fit.txt."; \
	  for corner in tt slow_cold fast_hot; do echo; cat build/fit.$$corner.txt; done; echo; \
	  $(PYTHON) -m caltide.fit --rank $(foreach corner,tt slow_cold fast_hot,$(call fit_of,$(corner))); \
	  for corner in tt slow_cold fast_hot; do echo; cat $(call fit_of,$$corner); done; } 2>&1 | sed 's#$(CURDIR)/##g' > runs/generator_fit.txt
