XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test pending

all: netlists
	signoff sim signoff/sonboost.toml boost --corner tt

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

pending:
	@cat signoff/pending

test: netlists pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

.PHONY: sequencer
netlists: sequencer
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synthesize_sequencer.py
	python3 scripts/synthesize_sequencer.py
