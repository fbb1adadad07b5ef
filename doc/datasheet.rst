crest-ladder datasheet
======================

crest-ladder drives a capacitive actuator, an electrostatic MEMS comb or a piezo
bimorph modelled as 5 pF in series with 1 kOhm, from a 1.7 to 1.95 V supply to three
times VDD and back, in SKY130. It steps OUT through 0, VDD, 2 VDD and 3 VDD with three
series-parallel flying-capacitor stages of about 150 pF each, so the actuator is never
charged by more than one VDD at a time, and on the way down the actuator's charge flows
back into the flying capacitors and into VDD. At 50 kHz and full amplitude it draws
3.9 uW where a hard-switching driver from a 5.2 V rail would draw 6.7 uW.

The driver is the analog core (three stages, a discharge switch and a bias mirror) and
a synthesisable sequencer, ``crest_ladder_seq``, that makes its phases from the
microcontroller's clock.

Every figure below names the run that made it and says whether it comes from the
extracted layout of the stage (the bias mirror and the discharge switch are not drawn
and run from their schematics in the same netlist), from the schematic, or from the
real-number model. The runs are listed in the README.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.95 V
     - Supply and ground. VDD also takes back the actuator's charge on the steps down.
   * - OUT
     - output
     - 0 to 3 VDD
     - Actuator terminal
   * - IBIAS
     - input
     - 50 nA
     - Reference current from a source on VDD (22 MOhm in the benches, 45 nA at tt). Parked at VDD in power-down.
   * - SER1..3, PAR1..3
     - input
     - VDD logic
     - Link phases. A rising edge sets a link to series (SER) or parallel (PAR); the level does nothing.
   * - DIS
     - input
     - VDD logic
     - Discharge switch on, which holds OUT at VSS at level 0
   * - PD
     - input
     - VDD logic
     - Power-down: opens the reference path and grounds the pulse-current bias

The sequencer adds ``clk``, ``rst_n`` and its settings (see Sequencer below), and drives
SER, PAR, DIS and PD.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.7
     - 1.8
     - 1.95
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - Load (series R and C)
     -
     - 5 pF, 1 kOhm
     -
     -
   * - Staircase frequency (model sweep)
     - 5
     - 50
     - 80
     - kHz
   * - Amplitude code (highest level)
     - 1
     - 3
     - 3
     -
   * - Reference current into IBIAS
     -
     - 50
     -
     - nA

**Charge returned into VDD.** On each step down the flying capacitors take back most of
the actuator's charge, and VDD sinks a little current while the step settles. A local
decoupling capacitor of at least 2 nF between VDD and VSS, close to the driver, is
recommended where the supply regulator cannot sink current.

**Well junctions.** The floating stages sit in deep n-wells on their own VP, which
reaches 3 VDD (5.85 V at 1.95 V) above the substrate at level 3, and the discharge
switch's deep n-well sits on OUT, which also reaches 3 VDD. Those well-to-substrate
junctions are the only ones that see more than 2 VDD, and no simulation here checked
their breakdown. Between the terminals of any one MOS device, the driver keeps within
2 VDD (the device-voltage rows below).

Electrical characteristics
--------------------------

Code 3, 50 kHz, 5 pF and 1 kOhm on OUT, over the five corners of the specification and
the sf_cold crossing (process sf, 1.7 V, -40 C), from the run named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Top level over VDD
     - 2.875
     - 2.888
     - 2.899
     - x VDD
     - extracted
     - ci-edge2
   * - Worst step against the mean step
     -
     - 4.06
     - 4.54
     - %
     - extracted
     - ci-edge2
   * - PRF, C Vtop^2 f over the supply power
     - 1.66
     - 1.74
     - 1.75
     -
     - extracted
     - ci-edge2
   * - Supply power (tt)
     -
     - 3.89
     -
     - uW
     - extracted
     - ci-edge2
   * - Settling to 1% of a step
     -
     - 0.33
     - 0.48
     - us
     - extracted
     - ci-edge2
   * - Largest voltage on one device, staircase
     -
     - 1.84
     - 1.93
     - x VDD
     - extracted
     - ci-edge2
   * - Top level after start-up from empty capacitors
     - 2.875
     - 2.888
     - 2.899
     - x VDD
     - extracted
     - ci-edge2
   * - Test-mode droop over 10 us, probe attached
     -
     - 1.06
     - 1.17
     - %
     - extracted
     - ci-edge2
   * - Power-down supply current (ff_hot)
     -
     -
     - 3.8
     - nA
     - extracted
     - ci-edge2
   * - MS on-resistance
     - 0.33
     - 0.49
     - 0.65
     - kOhm
     - extracted
     - ci-edge2
   * - MP on-resistance
     - 0.65
     - 0.99
     - 1.37
     - kOhm
     - extracted
     - ci-edge2
   * - Shifter, driver and switch-gate energy per phase edge
     - 1.62
     - 1.89
     - 2.77
     - pJ
     - extracted
     - ci-edge2
   * - Reference and bias current
     - 35
     - 45
     - 56
     - nA
     - schematic
     - ci-edge2
   * - PRF agreement of the model with the transistors
     -
     - 0.83
     - 3.60
     - %
     - model
     - ci-edge2

The stretch goal of a PRF of 1.8 at tt is missed at 1.74, and our own edge budget of
1.2 pJ at tt at 1.89 pJ. With 16 fixed mismatch seeds at tt the worst step deviation is
4.06%, and every sample settles all seven levels at ff_cold and sf_cold (``ci-edge2``).

Phase timing
------------

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Parameter
     - Value
     - Unit
     - Note
   * - Step slot (code 3, 50 kHz)
     - 3.33
     - us
     - 40 ticks of a 12 MHz clock
   * - Dead time between a phase falling and the next rising
     - at least 83
     - ns
     - one tick at 12 MHz; the transistor benches use 60 ns
   * - Hold time from PAR3 rising to DIS rising
     - 1
     - us
     - MN3 takes OUT low first
   * - DIS falling to SER3 rising
     - one dead time
     -
     - DIS falls with PAR3
   * - Start-up interval after reset and on wake
     - at least 10
     - us
     - DIS high, every link parallel
   * - Settling of a step to 1%
     - 0.48
     - us
     - worst corner, extracted
   * - Test-mode dwell clamp
     - 20
     - us
     - the probe drains C2 and C3

A cycle of code A has 2A step slots: at code 3 the asserting edges are SER3, SER2, SER1,
PAR1, PAR2 and PAR3. A step up on link k drops PAR_k, waits the dead time and raises
SER_k; a step down drops SER_k, waits and raises PAR_k. A link only changes while every
lower link is parallel. Reset, enable low and sleep walk the ladder down in order
(PAR1, one step, PAR2, one step, PAR3, the hold time, DIS), and PAR3 is repeated before
every DIS and before PD.

At power-up the bias line has no kick, so the walk's PAR pulses do not reliably set a
link. The links start parallel because their latches power up parallel.

Sequencer
---------

``crest_ladder_seq`` runs on the microcontroller's clock and is synthesised with it.
``CLOCK_HZ`` sets the derived times, rounded so that each limit holds:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Time
     - 12 MHz
     - 50 MHz
     - Rule
   * - Hold, PAR3 to DIS
     - 12 ticks
     - 50 ticks
     - 1 us, rounded up
   * - Start-up interval
     - 120 ticks
     - 500 ticks
     - 10 us, rounded up
   * - Dwell clamp
     - 240 ticks
     - 1000 ticks
     - 20 us, rounded down

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Input
     - Width
     - Use
   * - ``enable``
     - 1
     - High runs the staircase; low walks the ladder down and parks it at L0 with DIS on
   * - ``sleep``
     - 1
     - High walks down and raises PD; falling wakes, holds the start-up interval, then runs
   * - ``amplitude``
     - 2
     - Highest level, 1 to 3 (0 parks at L0); taken at L0
   * - ``step_ticks``
     - 8
     - Step slot in clock ticks; the staircase frequency is CLOCK_HZ / (2 x code x step_ticks).
       8 bits, so the slowest staircase is CLOCK_HZ / (510 x code). The lower end of the
       operating range needs a slower clock.
   * - ``dead_ticks``
     - 4
     - Dead time in clock ticks, at least 1 (0 is taken as 1)
   * - ``test_mode``, ``test_level``, ``dwell_ticks``
     - 1, 2, 16
     - Test mode (below)

``enable``, ``sleep`` and ``test_mode`` are synchronised inside, so each acts two clocks
late. The other settings are sampled at L0 only and must be stable there. After reset
every output is low, and the sequencer walks the ladder down before anything else. The
sequencer was taken through the stock OpenROAD flow on sky130hd at 50 MHz with a 5%
derate: 637 cells on a 130 um square die, no routing violation, setup slack 7.92 ns
and hold slack 0.148 ns over its slow and fast corners (``ci-edge2``).

Test mode: tester procedure
---------------------------

A production tester reads every stacked level through the test mode, with its probe
(10 MOhm in parallel with 10 pF) on OUT. The probe may stay attached through the whole
staircase.

1. Hold ``enable`` high and ``sleep`` low, and let the sequencer finish its start-up
   interval (10 us after reset).
2. Set ``test_level`` to the level to read (1, 2 or 3) and ``dwell_ticks`` to the hold
   time, then raise ``test_mode``. At the next L0 the sequencer climbs one step slot at
   a time to the test level, holds it for ``dwell_ticks``, comes back down, and starts
   again while ``test_mode`` stays high, taking ``test_level`` and ``dwell_ticks`` anew
   at each L0.
3. Read OUT once it has settled, from 1 us after the last asserting edge of the climb
   (the worst settling is 0.48 us), and again 10 us later for the droop.
4. Lower ``test_mode``. The sequencer walks the ladder down in order and returns to the
   staircase.

The dwell is clamped to 20 us whatever ``dwell_ticks`` says, because the probe's
0.5 uA at the top level drains C2 and C3, which also supply the floating drivers. A
10 us reading fits with room to spare.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Level
     - Expected at tt (1.8 V)
     - Range over the corners
     - Limit
   * - L1
     - 1.792 V (1.00 VDD)
     - 1.688 to 1.945 V
     - within 0.5 VDD of 1 VDD, droop at most 3% over 10 us
   * - L2
     - 3.430 V (1.91 VDD)
     - 3.248 to 3.699 V
     - within 0.5 VDD of 2 VDD, droop at most 3%
   * - L3
     - 4.908 V (2.73 VDD)
     - 4.673 to 5.263 V
     - at least 2.65 VDD and within 0.5 VDD of 3 VDD, droop at most 3%

The expected levels are those of the test-mode bench with the probe on, 1 us after the
last asserting edge of the climb, from a ladder parked at L0 (run ``ci-edge2``, extracted
stage). They sit below the staircase's levels (1.80, 3.54 and 5.20 V at tt) because the
probe's 10 pF comes on top of the actuator's 5 pF and takes its charge from the flying
capacitors too. The steps read with the probe are not uniform, because each takes three
times the charge. Step uniformity is a staircase figure, measured without the probe.
The worst droop over 10 us is 1.17% (ff_hot), against the 3% limit. A level outside its
limit, or a droop above 3%, fails the part.

Curves
------

.. figure:: staircase_tt.png

   OUT and the flying-capacitor plates over three cycles at tt, extracted stage (run
   ``sim-edge-tt``).

.. figure:: model_sweep.png

   PRF of the real-number model against the staircase frequency for codes 1 to 3 at the
   five corners, with block figures of the extracted stage at each corner (run
   ``sweep-edge``).

.. figure:: stage_layout.png

   One stage as drawn in Magic, 286.7 by 320.0 um, almost all of it the flying
   capacitor.
