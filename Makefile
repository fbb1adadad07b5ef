# crest-ladder build: leaf netlists from their schematics, and the runs around them

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
LEAVES := switch_cell level_shifter gate_driver discharge_switch bias_mirror
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
          --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/crest_ladder.toml
STAGE_CONFIG := signoff/crest_ladder_stage.toml
CORNER ?= tt

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/stage.mag

.PHONY: all setup netlists layout test signoff staircase figures sweep model-check clean

all: setup netlists layout build/cosim/startup_seq.vvp

# Python packages the measurement, the plots and the spacing check import, and the
# folder xschem wants in HOME
setup: build/.setup
build/.setup: requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem build
	touch $@

netlists: $(NETLISTS)

# xschem can exit 0 without writing, so a stale netlist is removed first
build/xschem/%.spice: xschem/%.sch
	mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o $(@D) -N $(@F) $<
	test -s $@ && grep -q '^\.ends' $@

# the drawn stage: Magic runs the layout script in an empty folder, where the
# kit's generators also write their device cells, and writes the GDS for the plot
layout: $(LAYOUT)
$(LAYOUT): layout/stage.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/stage.tcl </dev/null >magic.log 2>&1
	test -s $@ && test -s $(@D)/stage.gds

# the sequencer as ngspice's d_cosim runs it in the start-up bench. The bench's
# top is compiled first, so that its timescale also covers the sequencer.
build/cosim/startup_seq.vvp: benches/startup_seq.sv rtl/crest_ladder_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -s startup_seq -o $@ $^

# the project's test command: measurement tests, then the whole sign-off. The
# stage's sign-off runs beside the ladder's, which keeps every core busy, and its
# log is printed first once both have ended.
test: all
	python3 -m pytest -q tests
	signoff run $(STAGE_CONFIG) > build/stage_signoff.log 2>&1 & stage=$$!; \
	signoff run $(CONFIG) > build/ladder_signoff.log 2>&1; ladder=$$?; \
	wait $$stage; stage=$$?; \
	cat build/stage_signoff.log build/ladder_signoff.log; \
	test $$stage -eq 0 && test $$ladder -eq 0

signoff: all
	signoff run $(STAGE_CONFIG)
	signoff run $(CONFIG)

# main job: the staircase at one corner, with a plot of OUT
staircase: all
	@# a missed row still leaves the waveforms to plot, so its exit status is not fatal here
	-signoff sim $(CONFIG) staircase --corner $(CORNER) --samples 0
	python3 scripts/plot_staircase.py build/signoff/crest_ladder.sim.staircase/spec/staircase/$(CORNER) doc/staircase_$(CORNER).png

figures: doc/level_shifter.png doc/stage_layout.png

# the drawn stage, whole and its device strip, through KLayout's Python module
doc/stage_layout.png: $(LAYOUT) scripts/plot_layout.py
	mkdir -p build/figures
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/stage.gds build/figures/stage_layout.png build/figures/stage_strip.png
	pngquant --force --quality 60-90 --output $@ build/figures/stage_layout.png
	pngquant --force --quality 60-90 --output doc/stage_strip.png build/figures/stage_strip.png

# the level shifter's schematic for the README, exported by xschem and rendered with its text
doc/level_shifter.png: xschem/level_shifter.sch
	mkdir -p build/figures $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --svg --plotfile build/figures/level_shifter.svg $<
	rsvg-convert -b white -w 2400 build/figures/level_shifter.svg -o build/figures/level_shifter.png
	pngquant --force --quality 60-90 --output $@ build/figures/level_shifter.png

clean:
	rm -rf build

# the model over codes 1 to 3 and 5 to 80 kHz at the five corners, from block
# runs of the extracted stage at each corner; RUN names the run in the table
RUN ?= sweep
SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
sweep: all
	@# the edge-energy rows may be missed while the block runs themselves are good;
	@# the sweep script fails on any corner whose block figures are missing
	-signoff sim $(CONFIG) blocks --corner $(SWEEP_CORNERS) --samples 0 -j 3 --out build/sweep/signoff
	python3 scripts/model_sweep.py build/sweep/signoff/spec/blocks build/sweep/model \
	  doc/model_sweep.csv build/sweep/model_sweep.png --run $(RUN)
	pngquant --force --quality 60-90 --output doc/model_sweep.png build/sweep/model_sweep.png

# the model against transistors away from its calibration point, at tt: the
# model bench runs once through signoff, and its command runs again on the same
# header and netlist at code 1 and at 80 kHz
model-check: all
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model-check/signoff
	set -e; base=$(CURDIR)/build/model-check/signoff/spec/model/tt; \
	for point in code1:--code=1 fast:--frequency=80e3; do \
	  dir=$(CURDIR)/build/model-check/$${point%%:*}; rm -rf $$dir; mkdir -p $$dir; \
	  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $$dir/.spiceinit; \
	  SIGNOFF_DIR=$$dir SIGNOFF_HEADER=$$base/header.spice SIGNOFF_NETLIST=$$base/cells.spice SIGNOFF_VDD=1.8 \
	    python3 -m crestmeas.modelbench $${point#*:} > $$dir/figures.txt; \
	  grep -E '^(model_prf|transistor_prf|prf_error_pct|model_levels|transistor_vtop_ratio) ' $$dir/figures.txt; \
	done
