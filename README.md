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
Magic, and every bench simulates its extraction three times. A synthesisable
SystemVerilog sequencer makes the phases, and a real-number SystemVerilog model of the
ladder, calibrated on block runs of the extracted stage, sweeps codes and frequencies
that the transistor benches do not. `doc/datasheet.rst` is written for the integrator.

## The level shifter

![Level shifter schematic](doc/level_shifter.png)

The level shifter carries one link's state from the ground domain into its stage's
floating domain. A rising edge on SER or PAR makes a short pulse in an edge detector on
the left. The pulse closes the switch of a pulse sink, and the sink pulls through a
thick-oxide cascode on VCAS into the floating domain. The bias mirror takes a 50 nA
reference and mirrors it 1:200 by W/L into each sink. Its diode is 2 um long and the
sinks 1 um, so the real ratio differs and the currents quoted here are simulated: at
tt the reference settles at 45 nA and each sink carries 7.7 uA (run `edge-explore`).

Each cascode drains into a receiver node of its own, SETB or RSTB, which a weak
always-on PMOS holds at VP. A pulse pulls its receiver node low, and a 2/0.5 PMOS on
that node pulls Q (or QB) up with the whole domain supply as overdrive. A small PMOS
on the same receiver node pulls the other latch node down at the same time, so the
weak latch lets go at once and does not burn the set device's current. In 16
mismatch samples at each of the fs_hot and fs_cold crossings the latch crosses over 5
to 14 ns after its pulse starts, and the pulses last 25 to 129 ns (run
`edge-crossings`). The weak latch behind it only
holds the state, and powers up parallel (Q low). Because the sink never fights a latch
device, the pulse can be short and the latch weak at the same time. An earlier cut
drained the cascodes straight into Q and QB and could not do both, which is why it
stopped stepping at sf_cold (see `doc/failures.rst`).

Each edge detector times its pulse with a current-starved delay: a short switch
discharges a small capacitor through a thick-oxide source on VBN, so the pulse length
tracks the sink current and no long channel dumps charge into a delay node. An NMOS
keeper ties the detector's NAND stack node to VSS whenever its upper device is off.
Each cascode source is coupled to VCAS by 24.5 fF and sits in a deep n-well island on
VCAS, so when stage 3's VCAS (VP2) steps by VDD the sources follow it and never end up
above their well.

After power-down the mirror gives VBN a short kick from a node (ARM) that charges
while PD is high, because 50 nA alone would take over 10 us to recharge the sinks'
gates. VBN is within 2% 4.8 us after PD falls at ss_cold. ARM starts low at power-up,
so only a wake from power-down kicks.

## The gate driver and MP's gate

The gate driver turns the latch state into the gates of MS (GS), MN (GN) and the
turn-off command of MP (POFF), break-before-make by feedback rather than by delays. On
a series entry GN falls at once and POFF rises, and GS is allowed to fall only once GN
has been sensed low and POFF seen high (an interlock node, PB). POFF ends when an LVT
PMOS senses GS about 0.45 V below VP, which is about half of MS's threshold, so MP's
gate latch has flipped before MS conducts. On a parallel entry GS rises at once, and GN
rises only once GS has been sensed within an LVT threshold of VP. Soft turn-on comes
from long (L = 10) devices on the rail side of the GS pull-down and the GN pull-up, and
every series stack node in the driver has a keeper to its rail while its stack is off.
A thin-oxide PMOS cannot do the sensing, because in this kit its threshold is that of
MS itself.

MP's gate latch lives in the domain above (VPU to VNU). POFF pulls its GPB node down
through a POFF-gated device in the domain's own p-well, which turns MP off. To turn MP
on, a PMOS from VP pulls GPB up while GN is high, and the latch then takes GP down to
VNU from inside its own domain. An earlier cut pulled GP down to VN through a cascode,
which forward-biased the latch NMOS's drain by up to 0.9 V while the domain above was
still coming down (see `doc/failures.rst`). Stage 3's latch has no supply of its own
while in series, so a 7 by 7 um MIM from GPB to VNU keeps GPB with OUT on the lift.

## The drawn stage

![The drawn stage](doc/stage_layout.png)

`layout/stage.tcl` draws one stage in Magic (`make layout`): it places the kit's own
device generators and wires every device by explicit coordinates. The stage is
286.7 um by 320.0 um, 0.0918 mm2 (`stage.area_um2` of the stage's sign-off in run
`ci-edge`), and almost
all of it is the flying capacitor: 9 by 9 units of 30 um cap_mim_m3_1 above a 40 um
strip of devices, and an 82nd unit in the strip. The bottom plates abut into one
metal3 plane (VN), and metal4 bridges join the top plates to a VP bus under the array.
No deep n-well lies under the capacitor.

![The device strip](doc/stage_strip.png)

The strip holds, from the left (the well areas are those of the rectangles the script draws):

| Block | Deep n-well | What it holds |
|---|---|---|
| Level shifter, ground side | none | the two edge detectors one above the other, and the two pulse sinks as a matched pair of ten 5/1 fingers in the same orientation |
| Cascode island | on VCAS, 47 um2 | the two cascodes, each in its own p-well, and their 24.5 fF capacitors beside it |
| Level shifter, floating side | on VP, 228 um2 | receivers, the cross pull-downs and the weak latch, its halves mirrored about a VP spine |
| Gate driver | on VP, 654 um2, merged with the shifter's | the feedback break-before-make driver, 48 devices in six rails, with metal3 lines across the tap rows |
| Switch domain | on VP, 1026 um2 | MS (six 5/0.5 fingers), MN, the POFF pull-down and its hold, and the PMOS that pulls GPB up, all NMOS in one p-well on VN |
| MP's island | on VPU, 352 um2 | MP (four 4/0.5 fingers) and its gate latch, with the latch NMOS in a p-well on VNU, and the 7 by 7 um GPB capacitor above it |

The switch domain has a deep n-well of its own, 7 um from the driver's, because its
thick-oxide devices need an n-well that holds no thin-oxide device. Q and QB carry
7.8 and 8.1 fF of wiring inside the shifter, up from 5.7 and 5.6 fF, because the cross
pull-downs fit only above the pull-ups. The gate driver adds Mb1's gate strap to Q
only (1.83 fF against 0.56 fF on QB), which the latch's set margin absorbs (both from
run `leaf-extract` of the changed cells). The extraction gives each floating stage 1.06 pF from VN to
the substrate (bottom plates and their plane), 0.30 pF from VP (the deep n-wells and
plate wiring) and 0.05 pF from VPU (the block figures of run `edge-sims`); the
estimated wire loads that stood for these are gone, and only the OUT route to the pad
is still an estimate.

`signoff/crest_ladder_stage.toml` signs the stage off alone: DRC in Magic and KLayout,
LVS, extraction, and `stage_settling`, one stage lifting the actuator by one VDD and
lowering it (bench `step`). A planted layout fault, one via of MS's drain straps left
off, is caught by LVS, and so is a planted schematic fault, the shifter's set PMOS
with its width and length swapped, which the drawn stage does not carry.

The kit's KLayout deck that sign-off runs does not code two spacing rules of the
thick-oxide devices: 0.18 um from the thick-oxide marker to a thin diffusion or tap
(diff/tap.23), and 0.185 um from the thick n-implant to a p-tap (hvntm.6a). Magic's
rules miss a thin p-tap beside a thick n-device. `scripts/hv_rules.py` checks both on the drawn stage, in
the test command's pytest tests, and fails them on any violation.

## The real-number model

`model/crest_ladder_model.sv` is a real-number SystemVerilog model of the ladder. Each
stage is its flying capacitor, joined to the stage above through the on-resistance of
MS (series) or of MN and MP (parallel), and every floating node carries its parasitic
capacitance to ground. On each phase edge the model rebuilds that RC network and
integrates it with backward Euler steps that start at 20 ps and grow as it settles, so
charge is conserved exactly and the energy drawn from VDD is VDD times the charge that
leaves it. Each SER or PAR edge adds the energy of one shifter pulse and the driver
behind it, a standing current adds the reference and the ground-side logic, and each
floating domain draws its own leakage from its capacitor, which is the droop of a held
level. A probe (10 MOhm with 10 pF) can be put on OUT for the test mode. It also counts
hazards, the switch states that must never occur: SER and PAR of one link high
together, DIS on while OUT is lifted, and a link that changes while a lower link is in
series.

Its parameters come from the bench `blocks` (`benches/blocks.sp`), three instances of
the extracted stage with the discharge pair and the bias mirror, at the corner in
question:

| Figure | What the run does | tt, run `ci-edge` |
|---|---|---|
| `r_ms_kohm`, `r_mn_kohm`, `r_mp_kohm` | 50 uA forced through the switches that are on, parallel and then series, with a 10 pF upper domain | 0.49, 1.39, 0.99 kOhm |
| `r_dis_kohm` | 50 uA into the discharge pair's OUT, DIS high | 0.80 kOhm |
| `c_vn_pf`, `c_vp_pf`, `c_vnu_pf`, `c_vpu_pf` | the four plates lifted together by one VDD, so only their parasitics draw charge | 1.06, 0.31, 0.004, 0.05 pF |
| `c_dis_pf` | the discharge pair's OUT lifted by one VDD | 0.05 pF |
| `c_fly_pf` | VP and VPU stepped down by 0.2 V with VN held | 157 pF |
| `edge_energy_pj` | one SER and one PAR edge from VDD and from the domain, less the lifted charge of VNU, per edge | 1.89 pJ |
| `i_domain_na` | standing draw of a lifted domain, 1 us after its lift, with part of the lift's tail still in it | 3.0 nA |
| `stage_static_na`, `reference_na` | standing currents of one stage's ground side and of the reference | 0.22, 45 nA |

The bench `model` (`python3 -m crestmeas.modelbench`, a command bench) runs the block
deck through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, builds the model's parameters from
it, runs the model's staircase in Icarus (`model/staircase_tb.sv`, code 3, 5 pF and 1 kOhm,
50 kHz, the third cycle) and then its own transistor staircase, the staircase bench's
deck on the same netlist, and prints `prf_error_pct`. The model agrees with the
transistors within 3.6% at every corner (run `ci-edge2`):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| PRF, model | 1.753 | 1.778 | 1.760 | 1.734 | 1.676 | 1.764 |
| PRF, extracted stage | 1.739 | 1.747 | 1.726 | 1.673 | 1.660 | 1.731 |
| Error (%) | 0.83 | 1.75 | 1.95 | 3.60 | 0.96 | 1.92 |

The model also splits the energy of one cycle by where it goes. At tt it draws 77.0 pJ
a cycle (3.85 uW at 50 kHz, against 3.89 uW on the transistors, run `ci-edge`), and the
landed design's split is beside it (run `ci-model`):

| Term | pJ per cycle | Landed design | What it is |
|---|---|---|---|
| Load | 15.7 | 16.1 | dissipated in the actuator's 1 kOhm |
| Switches | 31.6 | 31.4 | dissipated in the link switches, the refill of the flying capacitors included |
| Parasitics | 16.7 | 16.7 | the floating nodes' parasitics, charged on each lift and dumped on the way down |
| Shifters and drivers | 11.3 | 13.8 | six edges of 1.89 pJ (2.30 before) |
| Bias | 1.6 | 3.4 | the reference and the ground-side logic, 45 nA from VDD (93 before) |

Load and switches together, 47.3 pJ, are the ideal staircase loss C Vtop VDD (46.8 pJ),
so with the top level at 2.89 VDD an ideal ladder would reach a PRF of 2.89. The
parasitics, the shifters with their drivers, and the bias add 0.84, 0.57 and 0.08 uW,
which brings it to 1.75 in the model and 1.74 on the transistors. The split between
the load and the switches is the model's own estimate, from backward Euler steps that
grow as the network settles; their sum is exact.

The edges are still the largest term that can move. On the schematic an edge costs
1.22 pJ at tt, against 1.77 pJ for the landed leaves (bench `blocks` with
`--schematic`, run `edge-explore`), but the drawn stage adds about 0.66 pJ: the new
driver's wiring (its own share rises from 0.33 to 0.51 pJ an edge once drawn, run
`driver-layout`), the junctions of the drawn devices and the GPB capacitor of MP's gate latch,
which charges against VNU on every toggle. The stretch PRF of 1.8 needs about 75 pJ a
cycle, 2.7 pJ less than today. The floating plates' parasitics are the other large
term, and most of it is the flying capacitor's own bottom plate (1.06 pF a stage).

![PRF of the model against frequency](doc/model_sweep.png)

`make sweep` runs the blocks bench at the five corners of the specification and then the
model at codes 1 to 3 and 5 to 80 kHz, and writes `doc/model_sweep.csv` and the plot above
(run `sweep-edge`, on the changed leaves). Every one of the 135 points reached all its
levels with no hazard. At low frequency the standing 45 nA of the reference takes
over, and at code 1 the ideal PRF is 1, since a single step is hard charging.

Away from its calibration point the model was checked against the transistors at tt
with `make model-check`, which runs the model bench and then its command again on the
same netlist with another code or frequency (run `model-check-edge`, on the changed
leaves). At code 1 and 50 kHz the model gives a PRF of 0.702 against 0.709 (0.90%), and
at code 3 and 80 kHz 1.764 against 1.753 (0.60%). On the landed leaves the same check
gave 3.2% and 1.05% (run `model-check`).

We tried spicelib 1.6.4 in place of the hand-written raw-file reader in `crestmeas`.
Told the dialect, it passed the reader's tests on truncated, garbled and missing input
(the check that the time axis rises is ours either way), but on one 87 MB staircase
file of the model bench (1323 vectors, 8199 points) its process grew past 22 GB and
the kernel killed it, where the hand-written reader takes 0.4 s and 210 MB. It also
killed two of the model bench's corners running beside it. The hand-written reader
stays.

## The sequencer

`rtl/crest_ladder_seq.sv` makes the ladder's phases from the microcontroller's clock. It
steps the links through the staircase of the amplitude code one step slot at a time,
and before each phase rises it drops the opposite phase of that link and waits the dead
time. `CLOCK_HZ` sets the hold time (1 us), the start-up interval (10 us, rounded up)
and the test-mode dwell clamp (20 us, rounded down).

| Port | Width | Function |
|---|---|---|
| `clk`, `rst_n` | 1 | Clock, and a reset that asserts at once and releases on the clock |
| `enable` | 1 | Low walks the ladder down to L0 and parks it with DIS on |
| `sleep` | 1 | High walks down and then raises PD; falling wakes with the start-up interval |
| `amplitude` | 2 | Code 1 to 3, the highest level of the staircase; 0 parks at L0 |
| `step_ticks` | 8 | Clock ticks per step slot (40 at 12 MHz gives 50 kHz at code 3) |
| `dead_ticks` | 4 | Gap between a phase falling and the next rising, at least 1 |
| `test_mode`, `test_level`, `dwell_ticks` | 1, 2, 16 | Climb to the test level, hold it for the dwell (clamped), come back down |
| `ser`, `par` | 3, 3 | Link phases; bit k is link k |
| `dis`, `pd` | 1, 1 | Discharge switch, and power-down of the bias mirror |
| `level` | 2 | The level the phases command |

`enable`, `sleep` and `test_mode` pass through two-flop synchronisers, and the reset
release is synchronised, so each takes two clocks. The settings buses are sampled only
at L0 and must be stable there. Reset leaves every output low. Reset, enable low, sleep,
wake and test-mode exit all run the same ordered walk-down (every SER and DIS off, PAR1,
one step, PAR2, one step, PAR3, the hold time, DIS), and a PAR that is already high is
dropped for the dead time and raised again so that it fires. After reset and on wake,
DIS stays on with every link parallel for the start-up interval before the first SER3.
On wake the walk's PAR pulses fire while the bias line is still recovering, which is
harmless because the sleep walk left every link parallel; the first SER3 comes 10 us
later, after the 4 us that VBN needs. In test mode the ladder comes down from the held
level in the cycle's own order, so the dwell is exactly `dwell_ticks`.

The bench `sequencer` (`benches/sequencer.sh`) runs a self-checking testbench
(`benches/sequencer_tb.sv`) around the sequencer and the real-number model in Icarus at
12 MHz and at 4 MHz, and the reset test (`benches/sequencer_reset_tb.sv`). The testbench
logs every output edge and checks non-overlap and the dead time, the order of the
asserting edges, that a link changes only while every lower link is parallel, DIS
against SER and the hold time, every code reaching its level in the model (which also
counts its hazards), code changes taking effect at the next L0, the dwell and its
clamp, the walk-down from every level and on every mode change, and the start-up
interval after reset and wake. It also runs a dead time of 0 (taken as 1), a long dead
time, and a mode change inside a dead gap, and counts a scenario that never occurred as
a failure. It prints `failures` (0 at both rates, run `ci-edge2`), and the reset test,
which asserts `rst_n` between clock edges with every input driven, holds it for four
clocks and releases it, checks the ten output bits as reset asserts and then on both
edges of every clock until the first SER3 after release (443 edges at 12 MHz), fails if
SER3 has not risen within 2000 clocks, and prints `unknown_outputs` (0, run `ci-edge2`). A
planted logic fault, `tests/faults/dead_time_dropped.patch`, raises SER2 and SER1 on
the tick their PAR falls, and the bench counts 494 failures (runs `seq-bench` and
`ci-model`). Yosys
(`read_slang`) makes 542 cells of it, 70 of them flip-flops, with no latch.

The start-up bench (`benches/startup.sp`) runs the sequencer itself inside ngspice
through XSPICE `d_cosim` with Icarus: `benches/startup_seq.sv` ties its settings (code 3,
40 ticks a step, a dead time of one tick) and takes a 12 MHz `d_osc` clock and a reset
through an `adc_bridge`, which is released when the 10 us supply ramp ends. Its eight
phase outputs reach the ladder through a `dac_bridge` at the corner's VDD with 2 ns
edges and the fixture's 1 kOhm, so the walk-down after reset (PAR1 at 10.3 us, PAR2
and PAR3 one step apart), the hold, the 10 us start-up interval and three cycles all
meet the extracted stage from empty capacitors. `make` compiles the top with Icarus 13,
whose runtime ngspice's `d_cosim` carries; a `.vvp` from Debian's Icarus 12 stops the run.
Because ngspice lowers `trtol` to 1 once a deck holds an XSPICE device, the deck sets it
back to 7, the value of every other bench; at tt a run at 1 gave the same figures to
four digits (run `cosim-startup`).

`flow/run.sh` (bench `flow`) takes the sequencer through the stock OpenROAD flow on
sky130hd to a routed GDS, built with `CLOCK_HZ` at 50 MHz, the fastest clock we
support, which gives the longest counters. The SDC constrains `clk` at 20 ns with a
fifth of the period on the settings and a 5% derate early and late, and the flow
repairs at its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners. The script
then times the routed design once with each corner's Liberty alone, with the routed
parasitics and the same derate, and prints `route_violations` (detailed-route DRC and
antenna violations), `setup_slack_ns` and `hold_slack_ns`, the worst over both
corners. The die is 130 um square with 637 cells at 51% of the core; the route is clean,
setup slack is 7.92 ns (slow corner) and hold slack 0.148 ns (fast corner, the removal
check of the synchronised reset), the same in runs `flow-trial`, `ci-model` and `ci-edge2`, in about
8 minutes on 2 cores.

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
| Top level over VDD | at least 2.65 | x VDD | 2.888 | 2.899 | 2.898 | 2.876 | 2.875 | 2.899 |
| Worst step against the mean step | at most 8 | % | 4.06 | 3.65 | 3.63 | 4.54 | 4.54 | 3.64 |
| PRF, 5 pF, 50 kHz | at least 1.3 |  | 1.74 | 1.75 | 1.73 | 1.67 | 1.66 | 1.73 |
| Supply power, full amplitude | at most 8 at tt | uW | 3.89 |  |  |  |  |  |
| Settling to 1% of the step | at most 1 | us | 0.33 | 0.38 | 0.48 | 0.23 | 0.38 | 0.33 |
| Device voltage, staircase | at most 2 | x VDD | 1.84 | 1.69 | 1.90 | 1.77 | 1.93 | 1.79 |
| Top level after start-up from empty capacitors, through the sequencer | at least 2.65 | x VDD | 2.888 | 2.899 | 2.898 | 2.876 | 2.875 | 2.899 |
| Device voltage, start-up | at most 2 | x VDD | 1.84 | 1.69 | 1.90 | 1.77 | 1.93 | 1.79 |
| Test-mode droop over 10 us, probe attached | at most 3 | % | 1.06 | 0.96 | 0.96 | 1.16 | 1.17 | 0.96 |
| Device voltage, test mode and reset walk-down | at most 2 | x VDD | 1.81 | 1.66 | 1.86 | 1.72 | 1.87 | 1.75 |
| Power-down current | at most 100 at ff_hot | nA |  |  |  |  | 3.8 |  |
| Latch set margin (own) | at least 2 | x | 5.94 | 7.66 | 4.54 | 8.21 | 5.62 | 6.82 |
| P-well forward bias, staircase (own) | at most 0.4 | V | 0.33 | 0.24 | 0.29 | 0.34 | 0.24 | 0.32 |
| P-well forward bias, test mode (own) | at most 0.4 | V | 0.36 | 0.27 | 0.29 | 0.36 | 0.23 | 0.34 |
| MOS junction forward bias, staircase (own) | at most 0.4 | V | 0.33 | 0.29 | 0.29 | 0.34 | 0.25 | 0.34 |
| MOS junction forward bias, test mode (own) | at most 0.4 | V | 0.36 | 0.29 | 0.29 | 0.36 | 0.29 | 0.34 |
| MOS junction forward bias, start-up (own, not met) | at most 0.4 | V | 0.97 | 1.07 | 0.89 | 1.02 | 0.86 | 1.09 |
| Thin-oxide voltage over its 1.95 V rating (own, out of reach) | at most 1 |  | 1.02 | 0.98 | 0.95 | 1.11 | 1.08 | 0.98 |
| Edge energy, one SER or PAR edge (own, not met) | at most 1.2 at tt, 1.5 elsewhere | pJ | 1.89 | 1.62 | 1.67 | 2.32 | 2.77 | 1.69 |
| Model against transistors on PRF | at most 10 | % | 0.83 | 1.75 | 1.95 | 3.60 | 0.96 | 1.92 |
| Model's staircase levels and hazards (own) | 7 levels, 0 hazards | | 7, 0 | 7, 0 | 7, 0 | 7, 0 | 7, 0 | 7, 0 |
| Sequencer testbench failures, two clock rates | at most 0 | | 0 |  |  |  |  |  |
| Sequencer outputs unknown from reset to the first SER3 | at most 0 | | 0 |  |  |  |  |  |
| Sequencer route violations, OpenROAD on sky130hd | at most 0 | | 0 |  |  |  |  |  |
| Sequencer setup slack, slow and fast corners, 5% derate | at least 0 | ns | 7.917 |  |  |  |  |  |
| Sequencer hold slack, slow and fast corners, 5% derate | at least 0 | ns | 0.148 |  |  |  |  |  |
| MS on-resistance (own) | at most 4 | kOhm | 0.49 | 0.55 | 0.65 | 0.33 | 0.43 | 0.58 |
| MP on-resistance (own) | at most 4 | kOhm | 0.99 | 1.17 | 1.37 | 0.65 | 0.85 | 1.21 |
| Reference and bias current while running (own) | at most 150 | nA | 45 | 35 | 42 | 50 | 56 | 41 |
| One stage alone, settling to 1% of one step (`stage_settling`) | at most 1 | us | 0.24 | 0.32 | 0.33 | 0.16 | 0.18 |  |

With 16 fixed mismatch seeds, the worst step deviation at tt is 4.06% against 8%, every
sample at ff_cold and at sf_cold settles all 7 levels, and the set margin at ss_hot,
where it is smallest, lies between 3.63 and 5.02 against 2. The thin-oxide figure of
the 16 samples at ff_cold lies between 1.08 and 1.11, against the 1.26 of the worst
sample in the previous design's CI run.

The stretch PRF of 1.8 is missed at 1.74 at tt, up from 1.64. The edge row of our
own is missed too: an edge costs 1.89 pJ at tt on the extracted stage, against a
budget of 1.2 pJ, and 1.62 to 2.77 pJ over the corners against 1.5 (see the model's
split above). Both stand in `signoff/pending` with this first attempt. One lever that
the specification rules out was measured outside CI: drawing 81 of the 82 units of
each flying capacitor as `cap_mim_m3_2`, whose bottom plate is metal4 rather than
metal3, takes 0.33 pF off each VN and gives a PRF of 1.81 at tt and 1.72 to 1.82 over
the corners, with DRC and LVS clean (runs `mim2-x`, `mim2-drc` and `mim2-stair`). The
specification names `cap_mim_m3_1` for the flying capacitor, so that layout was not
taken.

The junction rows of our own hold every MOS drain and source to within 0.4 V of
forward bias over its own well or body. They are met in the staircase and in test
mode. The start-up row is not: while VDD ramps from 0 V and is still below the
thick-oxide thresholds, C2 and C3 charge through the drain junctions of MP1 and MP2,
about 27 uA each for the 10 us ramp. The tightest p-well and junction figures are now
the discharge pair's MID over OUT (0.36 V in test mode at ff_cold). The thin-oxide row
is our own: at the fast corners VDD equals the device's 1.95 V rating, so it allows no
node past a rail at all, and after four recorded attempts (`doc/attempts/`) it stays
printed as unmet with its best figure. The sequencer's rows run once, at no process
corner, and the flow times its own corners. The power-down figure includes about
1.3 nA drawn by the simulator's 1 TOhm shunt on every node (run `sim-noshunt` of the
first cut, `signoff sim` of the powerdown bench at ff_hot with `rshunt` removed from a
copy of the configuration).

All figures above come from run `ci-edge2`: `.ci/run` on a clean clone, with an empty
HOME, of the commit that holds the start-up bench to 5 ns steps, after the commit that
brought in the changed leaves and the redrawn stage. It ends `SIGNOFF PASS` on the
stage's configuration (DRC, LVS, the layout fault and the set-PMOS fault caught) and
`SIGNOFF OPEN` on the ladder's, in 24.6 minutes on 8 cores. The run before it,
`ci-edge`, gave the same figures everywhere except the start-up bench, which stopped at
ss_cold and ff_hot (see `doc/failures.rst`). Of the three planted circuit faults of the
ladder's configuration all are caught, and so is the logic fault (the dead time
dropped, caught by the sequencer bench). The park switch of the reference gated by PD
instead of PDB lifts the model's bias figure past the 150 nA of `reference_current`,
which catches it. One staircase run at tt takes about 2 minutes on one
core with the extracted stage.

### Crossings

Before the stage was drawn, every bench ran once at eight crossings of the
specification's ranges that the locked corners leave out, outside CI, on the
schematic with estimated wire loads (run `sweep2`: `signoff sim` of each bench with a
scratch configuration that adds these corners). Every locked row held at each of them,
so none joined sf_cold in our own configuration.

On the first extracted stage the racing parts went through the crossings again (run
`drawn-crossings`): the staircase at fs_cold, fs_hot and sf_hot held every locked row,
and the set margin under 16 mismatch samples lay between 3.58 and 4.83 at fs_hot and
between 4.74 and 6.30 at fs_cold.

The changed leaves, whose latch, pulses and dead times all race, went through the same
crossings on their extracted stage (run `edge-crossings`). The staircase at fs_hot,
fs_cold and sf_hot settled 7 levels with a top level of 2.875 to 2.899 x VDD, a worst
step of 4.54%, a PRF of 1.69 to 1.71, settling within 0.51 us, device voltage at most
1.93 VDD and junction forward bias at most 0.33 V. The set margin under 16 mismatch
samples lay between 4.23 and 5.97 at fs_hot and between 6.52 and 10.0 at fs_cold. The
driver's schematic runs went to sf_cold and fs_hot as well, and the
driver under 16 mismatch samples at ff_cold and ss_hot settled 7 levels in every
sample (run `edge-explore`). The table below is from the schematic before the stage
was drawn.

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
| `ci-edge2` | `.ci/run` on a clean clone, empty HOME, of the commit after `ci-edge`, which holds the start-up bench to 5 ns steps: 24.6 minutes on 8 cores, `SIGNOFF PASS` on the stage and `SIGNOFF OPEN` on the ladder |
| `hv-tap` | the edge detectors' substrate tap cut back from Msc_i's thick-oxide marker: `signoff extract` of the stage before and after, compared line by line, and DRC and LVS of the stage's configuration (`--only drc,lvs`) |
| `ci-edge` | `.ci/run` on a clean clone, empty HOME, of the commit that brought in the feedback gate driver, the 50 nA shifter, the new MP turn-on and the redrawn stage; it failed on the start-up bench at ss_cold and ff_hot (time reversal in `d_cosim`) |
| `edge-sims` | `signoff sim` of every bench of the ladder at the six corners on the same design, extracted stage, before `ci-edge`, and the stage's `step` bench at ss_hot |
| `edge-crossings` | `signoff sim` on the extracted stage with a scratch configuration that adds fs_hot, fs_cold and sf_hot: the staircase once at each, and the latch bench with 16 mismatch samples at fs_hot and fs_cold |
| `edge-explore` | `signoff sim` on scratch configurations of the changed leaves while they were designed, schematic and extracted, with the edge-energy split deck (one stage with the shifter's pull-ups, set devices and latch, the driver and the switch cell each on an ammeter of its own) |
| `junction-first` | `signoff sim` of the staircase, startup and testmode benches at tt, ss_hot and ff_cold on the landed design, extracted stage, with the first cut of the junction check |
| `ramp-sweep` | supply ramps of 10 us to 100 ms at tt on the ladder with the new switch cell, schematic, for the start-up junction |
| `driver-layout` | `signoff extract` and DRC of the redrawn gate driver alone and in the stage, and the driver's own bench on the drawn cell against the schematic at tt, sf_cold and fs_hot |
| `startup-step` | `signoff sim` of the start-up bench at the six corners with the time step held to 5 ns (and with `trtol` at 1, which still stopped at ff_hot), on scratch copies of the deck |
| `sweep-edge` | `make sweep` on the changed leaves: the blocks bench at the five corners, then the model at 135 points |
| `mim2-x`, `mim2-drc`, `mim2-stair`, `mim2-blocks`, `mim2-model` | a scratch layout with 81 of the 82 capacitor units on `cap_mim_m3_2`: `signoff extract` and DRC of the stage, and `signoff sim` of the staircase at the six corners and of the blocks and model benches at tt on its extraction; not taken, because the specification names `cap_mim_m3_1` |
| `review-edge` | the review pass of the changed leaves (findings E1 to E6 in `doc/design_review.rst`), by reading only |
| `leaf-extract` | `signoff extract` of a leaf alone against its own netlist while it was drawn (first for the landed level shifter and gate driver, then for the changed leaves) |
| `ci-model` | `.ci/run` on a clean clone, empty HOME, of the commit that brought in the model, the sequencer, its flow and the start-up bench through the sequencer |
| `ci-close` | `.ci/run` on a clean clone, empty HOME, of the commit after `ci-model`, which carries its figures in this README |
| `ci-model1`, `ci-model2` | `.ci/run` on a clean clone of the two commits before `ci-model`: the first passed in 33 minutes, the second, with the first short block deck, missed `model_agreement` at ss_cold (see `doc/failures.rst`) |
| `model-sims` | `signoff sim` of the model bench and of the blocks bench at the six corners, on the extracted stage, while the model was brought up, and again after the block deck was shortened |
| `sweep-model` | `make sweep`: the blocks bench at the five corners, then the model at 135 points |
| `model-check-edge` | `make model-check` at tt on the changed leaves |
| `model-check` | `make model-check` at tt: the model bench, then its command at code 1 and at 80 kHz on the same netlist |
| `seq-bench` | `benches/sequencer.sh` run directly at both clock rates, with the reset test, and on a copy with the dead-time fault patched in; `signoff sim` of the sequencer bench |
| `flow-trial` | `flow/run.sh` run directly, three times in fresh folders on the final files |
| `cosim-startup` | `signoff sim` of the start-up bench through the sequencer at the six corners, and at tt with `--schematic` |
| `ci-drawn` | `.ci/run` on a clean clone, empty HOME, of the commit that drew the stage |
| `drawn-sims` | `signoff sim` of single benches on the extracted stage while it was brought up: staircase at tt and sf_cold, latch at tt and ss_hot (16 mismatch samples each), testmode at tt, startup at ss_cold, powerdown at ff_hot |
| `drawn-crossings` | `signoff sim` on the extracted stage with scratch configurations that add fs_cold, fs_hot and sf_hot: the staircase once at each, the staircase with 16 mismatch samples at fs_hot, and the latch bench with 16 mismatch samples at fs_hot and fs_cold |
| `fault-trial` | `signoff sim` of the latch bench at the five corners on a scratch copy with a candidate circuit fault patched in |
| `ci-closing` | `.ci/run` on a clean clone, empty HOME, of the last commit before the stage was drawn (schematic with estimated wire loads) |
| `sweep2` | `signoff sim` of every bench once at the five locked corners and the eight crossings, on the schematic before the stage was drawn |
| `mm-fs-hot`, `mm-startup` | `signoff sim` of the latch bench at fs_hot and of the start-up bench at ff_cold, 16 mismatch samples each, on the schematic before the stage was drawn |
| `sim-edge-tt` | `make staircase` on the extracted stage of the changed leaves (the plot below) |
| `sim-drawn-tt` | `make staircase` on the first extracted stage |
| `sim-tt` | `make staircase` on the schematic before the stage was drawn |
| `sweep1` | as `sweep2`, with the gate driver's long devices still behind their short switches |
| `run1` | `signoff run` of the same design as `sweep1` from the drawn leaves, stopped once its staircase runs were in |
| `latch-landed` | `signoff sim` of the latch bench at tt, ff_cold and sf_cold on the previous shifter, whose cascodes drained into Q and QB |
| `explore` | `signoff sim` of single benches on scratch configurations while the change was made, figures along the way in `doc/failures.rst` |
| `ci-final`, `sim-noshunt` | the previous design's CI run, and its power-down bench without the node shunt |

![Staircase at tt](doc/staircase_tt.png)

The plot is from run `sim-edge-tt` (`make staircase`, extracted stage). OUT climbs 0, 1.80, 3.54, 5.20 V and comes
back, and the lower panel shows the flying-capacitor plates riding on each other.

Every row not met, and every part not built, stands in `signoff/pending` with its reason.

## Using it

The first two commands do their own set-up (Python packages, xschem's folder) on a fresh
machine of this kind, which already carries ngspice, xschem, Magic, KLayout, Icarus,
OpenROAD with its flow scripts, the SKY130 kit and `signoff`.

| Command | What it does |
|---|---|
| `make staircase` | Netlists the leaves from their schematics, draws the stage, runs the staircase at the typical corner, prints its figures and writes `doc/staircase_tt.png` (set `CORNER=ss_cold` for another corner) |
| `make layout` | Draws the stage in Magic into `build/layout/` (`stage.mag` with the generated device cells, and `stage.gds`) |
| `make test` | The project's test command: the measurement and model tests and the drawn stage's thick-oxide spacing check (pytest), then `signoff run` whole on `signoff/crest_ladder_stage.toml` and on `signoff/crest_ladder.toml`, side by side, with their logs printed in that order once both end |
| `make figures` | Exports the level shifter's schematic to `doc/level_shifter.png` and renders the layout to `doc/stage_layout.png` and `doc/stage_strip.png` (needs Debian's `librsvg2-bin` and `pngquant`) |
| `make sweep` | Runs the blocks bench at the five corners and the model over codes 1 to 3 and 5 to 80 kHz, and writes `doc/model_sweep.csv` and `doc/model_sweep.png` (set `RUN=name` to name the run in the table; needs `pngquant`) |
| `make model-check` | Runs the model bench at tt and then the model against the transistors at code 1 and at 80 kHz, and prints their PRF errors |

The project needs the sign-off tool `signoff`, installed on this machine. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing is
on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | The five leaf schematics, drawn in xschem, with the reason for each size beside the device |
| `rtl/` | The sequencer, `crest_ladder_seq` |
| `model/` | The real-number model of the ladder and its staircase testbench |
| `flow/` | The OpenROAD flow configuration, constraints and script of the sequencer |
| `circuit/` | `stage`, the top level `crest_ladder` and the estimated wire load of the OUT route |
| `layout/` | The Magic script that draws the stage |
| `benches/` | The ngspice testbenches (staircase, startup through the sequencer, testmode, powerdown, latch, blocks, and step for the stage alone), the sequencer's testbenches and the start-up bench's cosimulation top |
| `crestmeas/` | The measurement that turns a run's waveforms into figures, and the model bench |
| `signoff/` | The sign-off configurations of the ladder and of the drawn stage, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement and of the spacing check, their inputs (`tests/cases/`) and planted faults |
| `scripts/` | The staircase plot, the layout rendering, the model sweep and the thick-oxide spacing check |
| `doc/` | Datasheet, design review, design failures, the model sweep's table and plots |

## Documents

- `doc/datasheet.rst`: pins, operating conditions, electrical characteristics, phase timing, the sequencer and the tester procedure.
- `doc/design_review.rst`: the failing cases found in the plan and in later changes, and how the design answers them.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
