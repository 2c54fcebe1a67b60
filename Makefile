XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Huge pages for ngspice's heap cut a macro run's time by up to a fifth with the same printed figures (Design
# failures, section Whole run over CI's time again).
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MACRO_BENCHES := pattern read read_mismatch workload standby standby_clock_high standby_pins_high powerup cellfail waveforms record

.PHONY: all netlists sequencer benches unit test pending crossings

all: netlists layout benches
	signoff sim signoff/sonboost.toml pattern --corner tt --at part=1

netlists: $(NETLISTS) sequencer

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synthesize_sequencer.py
	python3 scripts/synthesize_sequencer.py

.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# The macro decks are committed; this writes them again from their generator.
benches: $(MACRO_BENCHES:%=benches/%.sp)

$(MACRO_BENCHES:%=benches/%.sp): scripts/macro_benches.py spice/sonboost.sp $(wildcard benches/nodesets/*.sp)
	python3 scripts/macro_benches.py benches

# Not part of CI. The operating point guesses of the macro decks, from run folders of a sign-off run or signoff sim,
# for example make nodesets RUNS="build/signoff/sonboost/spec/read/tt_vdd_0.55 build/signoff/sonboost/spec/read/ss_cold_vdd_0.55"
# Then make benches writes them into the decks.
RUNS ?=
.PHONY: nodesets
nodesets:
	python3 scripts/nodesets.py $(RUNS)

# Not part of CI. Each block's shortest bench at the crossings, about an hour on two cores.
crossings: netlists
	python3 scripts/crossings.py

unit:
	python3 -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlists layout benches unit pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Tables and plots of doc/datasheet.rst from a sign-off run's values, for example
# make datasheet VALUES=/path/to/values.csv RUN="whole run on commit abc1234"
VALUES ?= build/signoff/sonboost/spec/values.csv
RUN ?= the last run in build/signoff
.PHONY: datasheet
datasheet:
	python3 scripts/datasheet.py --values $(VALUES) --run "$(RUN)"

# Not part of CI. The datasheet's read and write timing diagrams from the waveform bench at tt and ss_cold.
WAVEFORM_RUN ?= signoff sim on commit $(shell git rev-parse --short HEAD)
.PHONY: waveforms
waveforms: benches
	python3 scripts/waveforms.py --run "$(WAVEFORM_RUN)"

# Not part of CI. The 256-bit record: the transistor macro's 32 parts at tt and the model at every corner from the
# model bench's folders of a sign-off run, for example make record MODEL_RUNS=build/signoff/sonboost
MODEL_RUNS ?= build/signoff/sonboost
RECORD_RUN ?= make record on commit $(shell git rev-parse --short HEAD)
.PHONY: record
record: netlists layout benches
	python3 scripts/record.py --runs $(MODEL_RUNS) --run "$(RECORD_RUN)"

# Access and failure rates against VDD and boost code at each corner, from the model bench's run folders.
.PHONY: sweeps shmoo
sweeps:
	python3 scripts/sweeps.py

# Pass and fail at typical, from the transistors where a sign-off run judged a point, for example
# make shmoo VALUES=build/signoff/sonboost/spec/values.csv
shmoo:
	python3 scripts/shmoo.py $(VALUES)
