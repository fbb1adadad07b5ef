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
`gate_driver`. The sequencer, the real-number model and the layout of the stage are not
built yet; `signoff/pending` lists them.

## Results

First-cut transistors, schematic with estimated wire loads, simulated by
`signoff run signoff/crest_ladder.toml` at the five corners of the specification. The
stage is not drawn yet, so rows that the specification states on the extracted stage are
judged here on the schematic, and stay open until the layout exists.

| Row (specification unless marked own) | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Settled levels on their intended step | at least 7 | levels | 7 | 7 | 7 | 7 | 7 |
| Top level over VDD | at least 2.65 | x VDD | 2.876 | 2.889 | 2.888 | 2.861 | 2.861 |
| Worst step against the mean step | at most 8 | % | 4.53 | 4.06 | 4.04 | 5.10 | 5.10 |
| PRF, 5 pF, 50 kHz | at least 1.3 |  | 1.58 | 1.63 | 1.58 | 1.56 | 1.53 |
| Supply power, full amplitude | at most 8 at tt | uW | 4.24 | 3.70 | 3.80 | 5.00 | 5.10 |
| Settling to 1% of the step | at most 1 | us | 0.40 | 0.46 | 0.49 | 0.28 | 0.37 |
| Device voltage, staircase | at most 2 | x VDD | 1.85 | 1.69 | 1.90 | 1.78 | 1.92 |
| Top level after start-up from empty capacitors | at least 2.65 | x VDD | 2.876 | 2.889 | 2.888 | 2.861 | 2.861 |
| Device voltage, start-up | at most 2 | x VDD | 1.85 | 1.69 | 1.90 | 1.78 | 1.92 |
| Test-mode droop over 10 us, probe attached | at most 3 | % | 1.09 | 0.99 | 0.99 | 0.67 | 1.21 |
| Device voltage, test mode and reset walk-down | at most 2 | x VDD | 1.80 | 1.65 | 1.86 | 1.29 | 1.86 |
| Power-down current | at most 100 at ff_hot | nA |  |  |  |  | 2.6 |
| P-well forward bias, staircase (own) | at most 0.4 | V | 0.36 | 0.25 | 0.32 | 0.52 | 0.27 |
| P-well forward bias, test mode (own) | at most 0.4 | V | 0.39 | 0.38 | 0.35 | 0.38 | 0.38 |
| Thin-oxide voltage over its 1.95 V rating (own) | at most 1 |  | 1.12 | 1.07 | 1.06 | 1.22 | 1.23 |

The power-down figure includes about 1.3 nA drawn by the simulator's 1 TOhm shunt on
every node: the same bench without it gives 1.3 nA (run `sim-noshunt`, `signoff sim` of
the powerdown bench at ff_hot with `rshunt` removed from a copy of the configuration).
The mismatch run (16 fixed seeds at tt) gives a worst step deviation of 4.54%, against 8%.
The stretch PRF of 1.8 is missed at 1.58. The model, sequencer and flow rows have no bench
yet. All figures come from the schematic, from run `ci-final`: `.ci/run` on a clean clone
of the commit that carries this README, which ends `SIGNOFF OPEN` after 365 to 410 s of
simulation on 8 cores. One staircase run at tt takes 61 s of ngspice analysis on one core (the `Total analysis time`
line of its `run.log`, run `sim-tt` of `signoff sim signoff/crest_ladder.toml staircase
--corner tt`), within the 3 minutes budgeted.

![Staircase at tt](doc/staircase_tt.png)

The plot is from run `sim-tt` (`make staircase`). OUT climbs 0, 1.80, 3.53, 5.18 V and comes
back, and the lower panel shows the flying-capacitor plates riding on each other.

Every row not met, and every part not built, stands in `signoff/pending` with its reason.

## Using it

Both commands do their own set-up (Python packages, xschem's folder) on a fresh machine
of this kind, which already carries ngspice, xschem, the SKY130 kit and `signoff`.

| Command | What it does |
|---|---|
| `make staircase` | Builds the leaf netlists from their schematics, runs the staircase at the typical corner, prints its figures and writes `doc/staircase_tt.png` (set `CORNER=ss_cold` for another corner) |
| `make test` | The project's test command: the measurement and generator tests (pytest), then `signoff run signoff/crest_ladder.toml` whole |

The project needs the sign-off tool `signoff`, installed on this machine. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing is
on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/leaves/` | The five leaf cells as annotated SPICE, the source of their schematics |
| `xschem/` | The leaf schematics, generated by `scripts/spice2sch.py` from the leaves |
| `circuit/` | `stage`, the top level `crest_ladder` and the estimated wire loads |
| `benches/` | The ngspice testbenches: staircase, startup, testmode, powerdown |
| `crestmeas/` | The measurement that turns a run's waveforms into figures |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs (`tests/cases/`) and planted faults |
| `doc/` | Design review, design failures, plots |

## Documents

- `doc/design_review.rst`: the failing cases found in the plan and how the design answers them.
- `doc/failures.rst`: the design failures met so far, with cause and fix.
