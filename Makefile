# Carlimo: netlists, sequencer image and stimuli into build/, benches through signoff
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
PYTHON_EXE ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := build/stimuli/prbs_min.sp build/stimuli/prbs_max.sp
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(LAYOUTS:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SCHEMATIC_FIGURES := doc/img/schematic_cherry_hooper.png

.PHONY: all traffic build netlists layout reduced rtl stimuli test test-scripts seq-reset seq-bench seq-flow model-params model-settling model-acquisition optable settling acquisition results datasheet schematic-results plots clean
all: traffic

# LIVE TRAFFIC AT THE TYPICAL CORNER
traffic: build
	signoff sim signoff/carlimo.toml prbs_min --corner tt | grep -E '^(prbs_min|row)'

build: netlists layout reduced rtl stimuli

# XSCHEM NETLISTS
# xschem needs a ~/.xschem folder, and several starting at once need the
# undo buffer in memory.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(abspath $(@D)) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# A cell's netlist carries its children's subcircuits.
build/xschem/limiter.spice: xschem/cherry_hooper.sch xschem/cherry_hooper.sym
build/xschem/tia_pair.spice: xschem/tia.sch xschem/tia.sym
build/xschem/dcloop.spice: xschem/booster.sch xschem/booster.sym

# LAYOUT
# Each script draws its block from the kit's generators and writes the GDS in
# the same Magic session. Magic returns 0 after a Tcl error, so the GDS must be
# new to count.
layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/lib/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(@D)/$*.log 2>&1 </dev/null
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# REDUCED EXTRACTION
# signoff's own extraction keeps every unit of the tail and limit arrays as a
# device, which makes the receiver's transients several times slower. The
# receiver simulates the same netlist with each array of at least eight
# identical parallel units merged into one multiplied device.
REDUCED := $(LAYOUTS:%=build/reduced/%.spice)
reduced: $(REDUCED)

build/reduced/%.spice: build/gds/%.gds build/xschem/%.spice scripts/merge_parallel.py
	signoff extract signoff/$*.toml $* >build/gds/$*.extract.log 2>&1 || { cat build/gds/$*.extract.log; exit 1; }
	python3 scripts/merge_parallel.py build/extracted/$*.spice --output $@

# SEQUENCER
# Icarus image that d_cosim runs in the transistor decks
rtl: build/rtl/test_sequencer.vvp

build/rtl/test_sequencer.vvp: rtl/test_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

seq-reset:
	@benches/seq_reset/run.sh

# Self-checking bench of the sequencer around the real-number model, in
# Icarus and in Verilator
seq-bench:
	@benches/seq_bench/run.sh

# Place and route through the stock OpenROAD flow, then slack at the slow and
# fast library corners and the routing violations
seq-flow:
	@flow/run.sh

# REAL-NUMBER MODEL
# The committed parameter package is the model bench's set at the typical
# corner. The records run the model in Verilator, outside CI, and their
# results are recorded in the design review notes.
model-params: build
	signoff sim signoff/carlimo.toml model --corner tt --out build/signoff/model-params
	cp build/signoff/model-params/spec/model/tt/model/carlimo_params.sv model/carlimo_params.sv

model-settling model-acquisition: model-%:
	benches/model_records/run.sh $*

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
	{ git describe --always --dirty 2>/dev/null || echo "a tree outside git"; } >build/signoff/commit.txt; \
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

# ACQUISITION ON TRANSISTORS
# Power-up with C_I discharged, then 1 mApp from 2 us to 52 us: one to two
# hours of one core, outside CI, recorded in the design review notes.
# ACQUISITION_VIEW = --schematic runs the schematic netlists.
acquisition: build build/stimuli/acquisition.sp
	signoff sim signoff/carlimo.toml acquisition --corner tt $(ACQUISITION_VIEW) --out build/signoff/acquisition
	python3 scripts/acquisition.py --waveform build/signoff/acquisition/spec/acquisition/tt/acquisition.txt --delay-us 2 --periods 492 | tee build/acquisition.log

build/stimuli/acquisition.sp: scripts/prbs.py
	python3 scripts/prbs.py --ipp-ua 1000 --periods 492 --delay-us 2 --output $@

clean:
	rm -rf build

# RESULTS DOCUMENT AND DATASHEET TABLE
# From the values that the last make test left in build/signoff.
results:
	python3 scripts/results.py --output doc/results.rst

datasheet:
	@test -s build/signoff/commit.txt || { echo "datasheet: no build/signoff/commit.txt, run make test first"; exit 1; }
	python3 scripts/datasheet.py --run "make test at commit $$(cat build/signoff/commit.txt)" --output doc/datasheet_electrical.rst

# SCHEMATIC RUN
# The benches of every configuration on the schematics, for the schematic
# column of the Results document. About as long as make test, outside CI.
# The operating-point bench reads the limiter's nets by their extracted names,
# so it runs on the extracted core alone.
RECEIVER_BENCHES := prbs_min prbs_max limiter_ac noise cutoff offset power prodtest seq_reset model \
	tia_loop cherry_loop dc_loop tia_overload dc_recovery
CROSSING_BENCHES := prbs_min prbs_max limiter_ac cutoff prodtest tia_loop cherry_loop dc_loop tia_overload power offset

schematic-results: build
	signoff sim signoff/carlimo.toml $(RECEIVER_BENCHES) --schematic -j 8 --out build/signoff/carlimo.schematic
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --schematic -j 8 --out build/signoff/crossings.schematic
	signoff sim signoff/limiter.toml limiter_block --schematic -j 8 --out build/signoff/limiter.schematic
	signoff sim signoff/dcloop.toml dcloop_block --schematic -j 8 --out build/signoff/dcloop.schematic
	signoff sim signoff/tia_pair.toml tia_pair_block --schematic -j 8 --out build/signoff/tia_pair.schematic
	signoff sim signoff/s2d.toml s2d_block --schematic -j 8 --out build/signoff/s2d.schematic
	signoff sim signoff/cml_driver.toml cml_driver_block --schematic -j 8 --out build/signoff/cml_driver.schematic

# DATASHEET PLOTS
# From the waveforms and curves that the last make test left in build/signoff
# and the sequencer's routed GDS in build/flow; needs matplotlib, which CI
# does not install.
plots: layout $(SCHEMATIC_FIGURES)
	@mkdir -p doc/img
	for block in $(LAYOUTS); do \
	    $(PYTHON_EXE) scripts/plot_layout.py build/gds/$$block.gds --output doc/img/layout_$$block.png || exit 1; \
	done
	$(PYTHON_EXE) scripts/plot_layout.py build/flow/results/sky130hd/test_sequencer/base/6_final.gds --output doc/img/layout_sequencer.png
	python3 scripts/plot_eye.py build/signoff/carlimo/spec/prbs_min/tt/prbs.txt --title "20 uApp, tt, extracted signal path and DC loop" --output doc/img/eye_min_tt.png
	python3 scripts/plot_eye.py build/signoff/carlimo/spec/prbs_max/tt/prbs.txt --title "1 mApp, tt, extracted signal path and DC loop" --output doc/img/eye_max_tt.png
	python3 scripts/plot_curves.py transimpedance build/signoff/carlimo/spec/limiter_ac --view "extracted signal path and DC loop" --output doc/img/transimpedance.png
	python3 scripts/plot_curves.py limiter build/signoff/carlimo/spec/limiter_ac --view "extracted signal path and DC loop" --output doc/img/limiter_response.png
	python3 scripts/plot_curves.py noise build/signoff/carlimo/spec/noise --view "extracted signal path and DC loop" --output doc/img/input_noise.png
	python3 scripts/plot_curves.py cutoff build/signoff/carlimo/spec/cutoff --view "extracted signal path and DC loop" --output doc/img/dc_loop_cutoff.png
	python3 scripts/plot_curves.py prodtest build/signoff/carlimo/spec/prodtest --view "extracted signal path and DC loop, RTL sequencer" --output doc/img/prodtest.png
	python3 scripts/plot_curves.py acquisition build/signoff/carlimo/spec/model --view "model, extracted blocks" --output doc/img/acquisition.png

# SCHEMATIC FIGURES
# xschem writes SVG without a display. rsvg-convert (librsvg2-bin) renders it
# and ImageMagick trims the empty margin. xschem's exit status is not
# reliable, so the SVG must be new to count.
doc/img/schematic_%.png: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem $(@D)
	@rm -f build/xschem/$*.svg
	xschem -q -x --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0' --svg --plotfile $(abspath build/xschem/$*.svg) $< </dev/null >build/xschem/$*.svg.log 2>&1
	@test -s build/xschem/$*.svg || { cat build/xschem/$*.svg.log; exit 1; }
	rsvg-convert -b white -z 1.5 build/xschem/$*.svg | magick - -trim +repage -bordercolor white -border 16 $@
