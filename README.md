# crest-ladder

crest-ladder is a pseudo-adiabatic driver for capacitive actuators (an electrostatic MEMS
comb or a piezo bimorph, modelled as 5 pF in series with 1 kOhm) in SKY130. From a 1.8 V
supply it steps the load 0, VDD, 2 VDD, 3 VDD and back through three series-parallel
flying-capacitor stages of 149 pF each. Because the load is never hard-charged by more
than one VDD at a time, and its charge flows back into the flying capacitors on the way
down, the driver draws a fraction of what a hard-switching driver would. The figure of
merit is the power reduction factor, PRF = C Vtop^2 f / P_supply, ideally 3.

The design scales the series-parallel ladder of *An Optically Powered, High-Voltage,
Switched-Capacitor Drive Circuit for Microrobotics* (Li, Dobbins, Stauth, IEEE JSSC 2021,
Sections III and IV) from 16 stages at 100 V down to 3 stages at 5.4 V.

```
        VDD ──┬──────────────┬──────────────┬─────────────┐
              │  stage 1     │  stage 2     │  stage 3    │
 SER1,PAR1 ─► │ C1 on VDD    │ C2 floats    │ C3 floats   │
 SER2,PAR2 ──►│ shifter,     │ shifter,     │ shifter,    ├──► OUT (0 .. 3 VDD)
 SER3,PAR3 ───┼►driver, MS,  │ driver, MS,  │ driver, MS  │      │
              │  MN, MP      │  MN, MP      │  MN (M0),   │     5 pF + 1 kOhm
       VBN ◄──┤              │              │  MS (M1)    │
              │              │              │             │
 IBIAS, PD ─► bias mirror    DIS ─► stacked discharge switch (MDU on VP2, MDL)
```

Each stage is one `stage` subcircuit: a `switch_cell` (flying capacitor, MS, MN, MP and MP's
gate latch in the domain above), a pulsed cascode `level_shifter` and a break-before-make
`gate_driver`. The five leaf cells are drawn in xschem, which netlists them into `build/`,
and `stage` and the top level `crest_ladder` are SPICE above them. The stage is drawn in
Magic, and every bench simulates its extraction three times. The sequencer and the
real-number model are not built yet; `signoff/pending` lists them.

## The level shifter

![Level shifter schematic](doc/level_shifter.png)

The level shifter carries one link's state from the ground domain into its stage's
floating domain. A rising edge on SER or PAR makes a short pulse in an edge detector on
the left. The pulse closes the switch of a 10 uA sink (100 times the bias reference), and
the sink pulls through a thick-oxide cascode on VCAS into the floating domain.

Each cascode drains into a receiver node of its own, SETB or RSTB, which a weak
always-on PMOS holds at VP. A pulse pulls its receiver node low, and a 2/0.5 PMOS on
that node pulls Q (or QB) up with the whole domain supply as overdrive, so the latch
crosses over 7 to 28 ns after the pulse starts. The weak latch behind it only holds
the state, and powers up parallel (Q low). Because the sink never fights a latch
device, the pulse can be short and the latch weak at the same time. An earlier cut
drained the cascodes straight into Q and QB and could not do both, which is why it
stopped stepping at sf_cold (see `doc/failures.rst`).

Each edge detector times its pulse with a current-starved delay: a short switch
discharges a small capacitor through a thick-oxide source on VBN, so the pulse length
tracks the sink current and no long channel dumps charge into a delay node. Each
cascode source is coupled to VCAS by 50 fF and sits in a deep n-well island on VCAS,
so when stage 3's VCAS (VP2) steps by VDD the sources follow it and never end up above
their well.

## The drawn stage

![The drawn stage](doc/stage_layout.png)

`layout/stage.tcl` draws one stage in Magic (`make layout`): it places the kit's own
device generators and wires every device by explicit coordinates. The stage is
286.7 um by 320.0 um, 0.0918 mm2 (`stage.area_um2` of the stage's sign-off in run
`ci-drawn`), and almost
all of it is the flying capacitor: 9 by 9 units of 30 um cap_mim_m3_1 above a 40 um
strip of devices, and an 82nd unit in the strip. The bottom plates abut into one
metal3 plane (VN), and metal4 bridges join the top plates to a VP bus under the array.
No deep n-well lies under the capacitor.

![The device strip](doc/stage_strip.png)

The strip holds, from the left (the well areas are those of the rectangles the script draws):

| Block | Deep n-well | What it holds |
|---|---|---|
| Level shifter, ground side | none | the two edge detectors one above the other, and the two pulse sinks as a matched pair of ten 5/1 fingers in the same orientation |
| Cascode island | on VCAS, 47 um2 | the two cascodes, each in its own p-well, and their 50 fF capacitors beside it |
| Level shifter, floating side | on VP, 228 um2 | receivers and the weak latch, its halves mirrored about a VP spine |
| Gate driver | on VP, 654 um2, merged with the shifter's | the break-before-make driver in six rails |
| Switch domain | on VP, 1026 um2 | MS (six 5/0.5 fingers), MN, and the hold and pull devices of MP's gate, CON and COFF each in a p-well of its own |
| MP's island | on VPU, 352 um2 | MP (four 4/0.5 fingers) and its gate latch, with the latch NMOS in a p-well on VNU |

The switch domain has a deep n-well of its own, 7 um from the driver's, because its
thick-oxide devices need an n-well that holds no thin-oxide device. Q and QB carry
5.7 and 5.6 fF of wiring inside the shifter. The gate driver adds Mb1's gate strap to
Q only (2.35 fF against 0.55 fF on QB), which the latch's set margin absorbs (both
from run `leaf-extract`). The extraction gives each floating stage 1.06 pF from VN to
the substrate (bottom plates and their plane), 0.30 pF from VP (the deep n-wells and
plate wiring) and 0.05 pF from VPU (the stage netlist of run `drawn-sims`); the
estimated wire loads that stood for these are gone, and only the OUT route to the pad
is still an estimate.

`signoff/crest_ladder_stage.toml` signs the stage off alone: DRC in Magic and KLayout,
LVS, extraction, and `stage_settling`, one stage lifting the actuator by one VDD and
lowering it (bench `step`). A planted layout fault, one via of MS's drain straps left
off, is caught by LVS.

## Results

Transistors, with the stage's extraction in place of its three leaves in every bench,
simulated by `signoff run signoff/crest_ladder.toml` at the five corners of the
specification and at sf_cold (process sf, 1.7 V, -40 C, high passives), a crossing that
our own configuration adds because the first cut failed there. The bias mirror and the
discharge switch are not drawn and run from their schematics, with the OUT route as an
estimated wire load; sign-off's own table calls such a mixed netlist "on the schematic",
although the stage in it is the extracted one. The last row is the stage's own
configuration, one stage alone on its extraction.

| Row (specification unless marked own) | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|---|---|---|
| Settled levels on their intended step | at least 7 | levels | 7 | 7 | 7 | 7 | 7 | 7 |
| Top level over VDD | at least 2.65 | x VDD | 2.887 | 2.898 | 2.897 | 2.875 | 2.875 | 2.898 |
| Worst step against the mean step | at most 8 | % | 4.07 | 3.65 | 3.63 | 4.55 | 4.55 | 3.65 |
| PRF, 5 pF, 50 kHz | at least 1.3 |  | 1.64 | 1.68 | 1.66 | 1.59 | 1.57 | 1.62 |
| Supply power, full amplitude | at most 8 at tt | uW | 4.11 |  |  |  |  |  |
| Settling to 1% of the step | at most 1 | us | 0.42 | 0.51 | 0.53 | 0.30 | 0.37 | 0.54 |
| Device voltage, staircase | at most 2 | x VDD | 1.84 | 1.69 | 1.90 | 1.77 | 1.93 | 1.79 |
| Top level after start-up from empty capacitors | at least 2.65 | x VDD | 2.887 | 2.898 | 2.897 | 2.875 | 2.875 | 2.898 |
| Device voltage, start-up | at most 2 | x VDD | 1.84 | 1.69 | 1.90 | 1.77 | 1.93 | 1.79 |
| Test-mode droop over 10 us, probe attached | at most 3 | % | 1.06 | 0.96 | 0.96 | 1.16 | 1.17 | 0.96 |
| Device voltage, test mode and reset walk-down | at most 2 | x VDD | 1.81 | 1.66 | 1.86 | 1.72 | 1.87 | 1.75 |
| Power-down current | at most 100 at ff_hot | nA |  |  |  |  | 3.5 |  |
| Latch set margin (own) | at least 2 | x | 5.64 | 5.81 | 3.96 | 8.56 | 6.01 | 6.44 |
| P-well forward bias, staircase (own) | at most 0.4 | V | 0.33 | 0.23 | 0.28 | 0.33 | 0.25 | 0.33 |
| P-well forward bias, test mode (own) | at most 0.4 | V | 0.35 | 0.36 | 0.33 | 0.39 | 0.36 | 0.36 |
| Thin-oxide voltage over its 1.95 V rating (own, out of reach) | at most 1 |  | 1.04 | 0.98 | 0.99 | 1.15 | 1.13 | 1.03 |
| One stage alone, settling to 1% of one step (`stage_settling`) | at most 1 | us | 0.24 | 0.30 | 0.33 | 0.16 | 0.20 |  |

With 16 fixed mismatch seeds, the worst step deviation at tt is 4.07% against 8%, every
sample at ff_cold and at sf_cold settles all 7 levels, and the set margin at ss_hot,
where it is smallest, lies between 3.45 and 4.50 against 2. The layout's real wiring on
Q and QB replaced the 20 fF that the latch bench used to add, and the margin rose at
every corner. The stretch PRF of 1.8 is missed at 1.64: against the schematic with its
estimated wire loads (1.67) the drawn stage lost a little more to the shifters' and
drivers' own wiring than it saved on the plates. The test-mode p-well row is the
tightest, 0.39 V against 0.4 V at ff_cold (OUT over VP3 in the walk-down after a reset
at L3, with the probe). The thin-oxide row is our own: at the fast corners VDD equals
the device's 1.95 V rating, so it allows no node past a rail at all, and after three
recorded attempts (`doc/attempts/`) it stays printed as unmet with its best figure.
The model, sequencer and flow rows have no bench yet. The power-down figure includes
about 1.3 nA drawn by the simulator's 1 TOhm shunt on every node (run `sim-noshunt` of
the first cut, `signoff sim` of the powerdown bench at ff_hot with `rshunt` removed
from a copy of the configuration).

All figures above come from run `ci-drawn`: `.ci/run` on a clean clone, with an empty
HOME, of the commit that drew the stage. It ends `SIGNOFF PASS` on the stage's
configuration (DRC, LVS and the layout fault caught) and `SIGNOFF OPEN` on the
ladder's, in 21 minutes on 8 cores, of which the ladder's spec check takes 18. The
commit after it, which carries this README, went through `.ci/run` the same way and gave
the same figures in 18.5 minutes. Two of
its three planted circuit faults are caught. The third, the set PMOS with its width and
length swapped in the schematic alone, no longer reaches a bench now that the stage is
simulated from its layout, and stands in `signoff/pending` as a listed miss. One
staircase run at tt takes 1 min 50 s on one core with the extracted stage (run
`drawn-sims`), against 32 s on the schematic, within the 3 minutes budgeted: the three
extracted stages bring about a thousand parasitic capacitors into the matrix.

### Crossings

Before the stage was drawn, every bench ran once at eight crossings of the
specification's ranges that the locked corners leave out, outside CI, on the
schematic with estimated wire loads (run `sweep2`: `signoff sim` of each bench with a
scratch configuration that adds these corners). Every locked row held at each of them,
so none joined sf_cold in our own configuration.

On the extracted stage the racing parts went through the crossings again (run
`drawn-crossings`). The staircase at fs_cold, fs_hot and sf_hot held every locked row:
7 levels, top level 2.874 to 2.898 x VDD, PRF 1.57 to 1.69, settling 0.49 us at worst.
Under 16 mismatch samples at fs_hot every sample settled 7 levels (worst step 4.55%),
and the set margin lay between 3.58 and 4.83 at fs_hot and between 4.74 and 6.30 at
fs_cold. The other five crossings of the table were not repeated.

| Figure | sf_cold | fs_cold | sf_hot | fs_hot | ff 1.7 V 85 C | ss 1.95 V -40 C | ss_cold, low RC | ff_hot, high RC |
|---|---|---|---|---|---|---|---|---|
| Levels | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| Top level (x VDD) | 2.894 | 2.892 | 2.867 | 2.865 | 2.867 | 2.892 | 2.865 | 2.893 |
| Worst step (%) | 3.85 | 3.94 | 4.84 | 4.94 | 4.85 | 3.93 | 4.93 | 3.87 |
| PRF | 1.66 | 1.72 | 1.61 | 1.63 | 1.63 | 1.69 | 1.69 | 1.62 |
| Settling (us) | 0.51 | 0.38 | 0.42 | 0.49 | 0.45 | 0.33 | 0.50 | 0.32 |
| Device voltage, worst bench (x VDD) | 1.78 | 1.65 | 1.93 | 1.87 | 1.92 | 1.72 | 1.67 | 1.94 |
| Start-up top level (x VDD) | 2.894 | 2.892 | 2.867 | 2.865 | 2.867 | 2.892 | 2.865 | 2.893 |
| Test-mode droop (%) | 1.00 | 0.99 | 1.22 | 1.21 | 1.21 | 0.99 | 1.21 | 1.00 |
| Power-down current (nA) | 1.6 | 1.5 | 5.5 | 2.9 | 3.7 | 1.8 | 1.6 | 4.0 |
| Set margin (own) | 5.24 | 5.56 | 5.26 | 3.47 | 4.31 | 5.61 | 6.12 | 4.41 |
| P-well forward bias, worst bench (own, V) | 0.34 | 0.35 | 0.37 | 0.37 | 0.33 | 0.38 | 0.37 | 0.37 |

Two mismatch runs outside CI, also on the schematic, went to the corners where the latch races most. At
fs_hot, where the pulse is shortest (29 ns), the set margin of 16 samples lies between
2.69 and 4.20 (run `mm-fs-hot`). At ff_cold, 16 samples of the start-up bench from
empty capacitors all settle 7 levels with a top level of 2.867 x VDD, and the p-well
bias peaks at 0.39 V during the supply ramp (run `mm-startup`).

### Runs

The documents name the runs that made their figures. The scratch configurations of
the runs outside CI live in `build/` and are not kept.

| Run | What was run |
|---|---|
| `ci-drawn` | `.ci/run` on a clean clone, empty HOME, of the commit that drew the stage |
| `drawn-sims` | `signoff sim` of single benches on the extracted stage while it was brought up: staircase at tt and sf_cold, latch at tt and ss_hot (16 mismatch samples each), testmode at tt, startup at ss_cold, powerdown at ff_hot |
| `drawn-crossings` | `signoff sim` on the extracted stage with scratch configurations that add fs_cold, fs_hot and sf_hot: the staircase once at each, the staircase with 16 mismatch samples at fs_hot, and the latch bench with 16 mismatch samples at fs_hot and fs_cold |
| `leaf-extract` | `signoff extract` of the level shifter and of the gate driver alone, each against its own netlist, while they were drawn |
| `fault-trial` | `signoff sim` of the latch bench at the five corners on a scratch copy with a candidate circuit fault patched in |
| `ci-closing` | `.ci/run` on a clean clone, empty HOME, of the last commit before the stage was drawn (schematic with estimated wire loads) |
| `sweep2` | `signoff sim` of every bench once at the five locked corners and the eight crossings, on the schematic before the stage was drawn |
| `mm-fs-hot`, `mm-startup` | `signoff sim` of the latch bench at fs_hot and of the start-up bench at ff_cold, 16 mismatch samples each, on the schematic before the stage was drawn |
| `sim-drawn-tt` | `make staircase` on the extracted stage (the plot below) |
| `sim-tt` | `make staircase` on the schematic before the stage was drawn |
| `sweep1` | as `sweep2`, with the gate driver's long devices still behind their short switches |
| `run1` | `signoff run` of the same design as `sweep1` from the drawn leaves, stopped once its staircase runs were in |
| `latch-landed` | `signoff sim` of the latch bench at tt, ff_cold and sf_cold on the previous shifter, whose cascodes drained into Q and QB |
| `explore` | `signoff sim` of single benches on scratch configurations while the change was made, figures along the way in `doc/failures.rst` |
| `ci-final`, `sim-noshunt` | the previous design's CI run, and its power-down bench without the node shunt |

![Staircase at tt](doc/staircase_tt.png)

The plot is from run `sim-drawn-tt` (`make staircase`, extracted stage). OUT climbs 0, 1.80, 3.54, 5.20 V and comes
back, and the lower panel shows the flying-capacitor plates riding on each other.

Every row not met, and every part not built, stands in `signoff/pending` with its reason.

## Using it

The first two commands do their own set-up (Python packages, xschem's folder) on a fresh
machine of this kind, which already carries ngspice, xschem, Magic, KLayout, the SKY130
kit and `signoff`.

| Command | What it does |
|---|---|
| `make staircase` | Netlists the leaves from their schematics, draws the stage, runs the staircase at the typical corner, prints its figures and writes `doc/staircase_tt.png` (set `CORNER=ss_cold` for another corner) |
| `make layout` | Draws the stage in Magic into `build/layout/` (`stage.mag` with the generated device cells, and `stage.gds`) |
| `make test` | The project's test command: the measurement tests (pytest), then `signoff run` whole on `signoff/crest_ladder_stage.toml` and on `signoff/crest_ladder.toml` |
| `make figures` | Exports the level shifter's schematic to `doc/level_shifter.png` and renders the layout to `doc/stage_layout.png` and `doc/stage_strip.png` (needs Debian's `librsvg2-bin` and `pngquant`) |

The project needs the sign-off tool `signoff`, installed on this machine. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing is
on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | The five leaf schematics, drawn in xschem, with the reason for each size beside the device |
| `circuit/` | `stage`, the top level `crest_ladder` and the estimated wire load of the OUT route |
| `layout/` | The Magic script that draws the stage |
| `benches/` | The ngspice testbenches: staircase, startup, testmode, powerdown, latch, and step for the stage alone |
| `crestmeas/` | The measurement that turns a run's waveforms into figures |
| `signoff/` | The sign-off configurations of the ladder and of the drawn stage, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement, their inputs (`tests/cases/`) and planted faults |
| `scripts/` | The staircase plot and the layout rendering |
| `doc/` | Design review, design failures, plots |

## Documents

- `doc/design_review.rst`: the failing cases found in the plan and in later changes, and how the design answers them.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
