# crest-ladder build: leaf netlists from their schematics, and the runs around them

PDK_ROOT ?= /opt/pdk
LEAVES := switch_cell level_shifter gate_driver discharge_switch bias_mirror
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
          --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/crest_ladder.toml
CORNER ?= tt

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlists test signoff staircase figures clean

all: setup netlists

# Python packages the measurement and the plot import, and the folder xschem wants in HOME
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

# the project's test command: measurement tests, then the whole sign-off
test: all
	python3 -m pytest -q tests
	signoff run $(CONFIG)

signoff: all
	signoff run $(CONFIG)

# main job: the staircase at one corner, with a plot of OUT
staircase: all
	@# a missed row still leaves the waveforms to plot, so its exit status is not fatal here
	-signoff sim $(CONFIG) staircase --corner $(CORNER) --samples 0
	python3 scripts/plot_staircase.py build/signoff/crest_ladder.sim.staircase/spec/staircase/$(CORNER) doc/staircase_$(CORNER).png

# the level shifter's schematic for the README, exported by xschem and rendered with its text
figures: doc/level_shifter.png
doc/level_shifter.png: xschem/level_shifter.sch
	mkdir -p build/figures $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --svg --plotfile build/figures/level_shifter.svg $<
	rsvg-convert -b white -w 2400 build/figures/level_shifter.svg -o build/figures/level_shifter.png
	pngquant --force --quality 60-90 --output $@ build/figures/level_shifter.png

clean:
	rm -rf build
