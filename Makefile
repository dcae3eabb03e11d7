CELLS := ldo tcgen trimdac rbias ring d2s
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test unit signoff clock pending clean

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
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending || true

test: netlists unit signoff pending

clock: netlists
	signoff sim signoff/caltide.toml clock --corner tt

clean:
	rm -rf build
