# crest-ladder build: leaf schematics, their netlists, and the runs around them

PDK_ROOT ?= /opt/pdk
LEAVES := switch_cell level_shifter gate_driver discharge_switch bias_mirror
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
          --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/crest_ladder.toml
CORNER ?= tt

SCHEMATICS := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup schematics netlists check-netlists test signoff staircase clean

all: setup netlists check-netlists

# Python packages the measurement and the plot import, and the folder xschem wants in HOME
setup: build/.setup
build/.setup: requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem build
	touch $@

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)

xschem/%.sch: circuit/leaves/%.spice scripts/spice2sch.py
	python3 scripts/spice2sch.py $< $@

# xschem can exit 0 without writing, so a stale netlist is removed first
build/xschem/%.spice: xschem/%.sch
	mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o $(@D) -N $(@F) $<
	test -s $@ && grep -q '^\.ends' $@

check-netlists: $(NETLISTS)
	for leaf in $(LEAVES); do \
	  python3 scripts/netlist_compare.py circuit/leaves/$$leaf.spice build/xschem/$$leaf.spice || exit 1; \
	done

# the project's test command: measurement and generator tests, then the whole sign-off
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

clean:
	rm -rf build
