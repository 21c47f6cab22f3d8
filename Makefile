# Carlimo: netlists, sequencer image and stimuli into build/, benches through signoff
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := build/stimuli/prbs_min.sp build/stimuli/prbs_max.sp

.PHONY: all traffic build netlists rtl stimuli test test-scripts seq-reset optable settling results plots clean
all: traffic

# LIVE TRAFFIC AT THE TYPICAL CORNER
traffic: build
	signoff sim signoff/carlimo.toml prbs_min --corner tt | grep -E '^(prbs_min|row)'

build: netlists rtl stimuli

# XSCHEM NETLISTS
# xschem needs a ~/.xschem folder, and several starting at once need the
# undo buffer in memory.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# SEQUENCER
# Icarus image that d_cosim runs in the transistor decks
rtl: build/rtl/test_sequencer.vvp

build/rtl/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

seq-reset:
	@benches/seq_reset/run.sh

# PRBS7 PHOTOCURRENT
stimuli: $(STIMULI)

build/stimuli/prbs_min.sp: scripts/prbs.py
	python3 scripts/prbs.py --ipp-ua 20 --output $@

build/stimuli/prbs_max.sp: scripts/prbs.py
	python3 scripts/prbs.py --ipp-ua 1000 --output $@

# CI
# Every configuration runs whole, even after one has failed; the pending list
# is printed either way.
test: build test-scripts
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test-scripts:
	python3 -m unittest discover -s tests -p 'test_*.py'

# OPERATING-POINT TABLE
# Runs the optable bench at every corner, one after the other, and rewrites
# the document only when all four runs pass.
optable: netlists
	python3 scripts/optable.py --output doc/operating_points.rst

# DUTY-CYCLE SETTLING ON TRANSISTORS
# About an hour of one core: outside CI, and its result is recorded in the
# design review notes.
settling: build build/stimuli/settling.sp
	signoff sim signoff/carlimo.toml settling --corner tt | tee build/settling.log

build/stimuli/settling.sp: scripts/prbs.py
	python3 scripts/prbs.py --ipp-ua 20 --periods 60 --start-offset-ua 3 --output $@

clean:
	rm -rf build

# RESULTS DOCUMENT
# From the values that the last make test left in build/signoff.
results:
	python3 scripts/results.py --output doc/results.rst

# DATASHEET PLOTS
# From the waveforms that the last make test left in build/signoff; needs
# matplotlib, which CI does not install.
plots:
	@mkdir -p doc/img
	python3 scripts/plot_eye.py build/signoff/carlimo/spec/prbs_min/tt/prbs.txt --title "20 uApp, tt, schematic" --output doc/img/eye_min_tt.png
	python3 scripts/plot_eye.py build/signoff/carlimo/spec/prbs_max/tt/prbs.txt --title "1 mApp, tt, schematic" --output doc/img/eye_max_tt.png
