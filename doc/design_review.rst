Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation
against the specification, and a second set of cases arrived later from another
reading. The table keeps each case that held for the plan, how the design answers
it, and which run covers it. Where the first cut departs from the plan's fix, the
reason is given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - MP only turns off once MS has lifted the upper domain, so MS and MP conduct
       together on every series entry and the lift stalls at ss_cold.
     - Serious
     - MP's gate is a latch in the domain above. A pulse (POFF) from domain k at the
       start of the dead time pulls its GPB node down and turns MP off, and MS waits for
       the dead-time delay before it starts its slow turn-on.
     - staircase ``levels``, ``prf``, ``step_dev_pct``; printed ``charge_lost_c2_pc``
       and ``charge_lost_c3_pc``
   * - R2
     - Return current through MS lifts VNU above VP_k on steps down, over-stressing
       devices that straddle two domains and forward-biasing MS's drain junction.
     - Serious
     - Every device of MP's gate drive is thick oxide, and the two pull-downs from
       domain k reach the upper latch through cascodes with their gate on VP_k. MS is
       30 um wide and MN and MP turn on slowly, so the return current ramps up.
     - ``vdev_ratio`` on all three benches; ``pwell_forward_v`` (OUT over VP3)
   * - R3
     - Isolated p-wells with their deep n-well on VDD conduct at L3.
     - Serious
     - MDU's deep n-well is on OUT rather than VP2, because MID charges to nearly VP2
       at L3 and is left there when VP2 steps down, while OUT never falls below MID. The
       shifter cascodes sit in the stage's deep n-well on VP rather than on VCAS, because
       VP never falls below VCAS and so also covers the VCAS step at L3 to L2. The
       kit's ``diode_pw2dn`` stops ngspice and is left out, so the p-well bias is
       checked from the waveforms instead, and ``diode_ps2dn`` is not back in yet, so
       the deep n-well capacitance is an estimate in the wire loads (see the failures
       note; listed as open).
     - ``pwell_forward_v`` on all three benches; ``top_level``; ``testmode_droop``
   * - R4
     - A reset or ``enable`` drop at L3 crowbars VDD into the discharge pair.
     - Serious
     - Not built yet in logic. The test-mode bench drives the ordered walk-down after a
       reset during the L3 hold, with every phase and DIS low at the reset.
     - testmode ``vdev_ratio``; the sequencer bench (pending)
   * - R5
     - Charge left on a cascode source flips a lifted weak latch.
     - Serious
     - Each latch node carries a 42 fF gate to its own VN, about four times the cascode
       source. MP's cascode sources are driven both ways, so they keep no charge.
     - ``levels`` at every corner; printed ``latch_margin_v``, the smallest Q-QB
       difference of the latches each step leaves alone
   * - R6
     - The refill of C_2 through MP1 and MN1 adds a slow tail to settling.
     - Serious
     - MS and MP are 30 and 16 um (under 1.2 kOhm at ss_hot), and MN is 3 um, weaker
       than MP.
     - ``settling`` at every corner
   * - R7
     - Thick-oxide logic has no overlap at ss_cold.
     - Serious
     - Floating latches, drivers and ground-side logic are thin oxide at 0.5 to 20 um.
       The MP latch is thick oxide because its nodes are pulled from the domain below,
       and it is set by full-swing pull-downs rather than by regeneration.
     - ``levels`` and ``settling`` at ss_cold; ``powerdown_current`` at ff_hot
   * - R8
     - The settling band has no meaning at L0.
     - Minor
     - The band is 1% of the step height, timed from the asserting edge; the
       measurement's tests include the step down to L0.
     - ``tests/test_measure.py``
   * - R9
     - An ideal reference source keeps flowing in power-down.
     - Minor
     - The bench feeds IBIAS through 11 MOhm from VDD, and the bias block parks the pin
       at VDD in power-down.
     - ``powerdown_current``; planted fault ``bias_switch_tied_on``
   * - R10
     - A missed PAR3 pulse before DIS crowbars VDD.
     - Minor
     - Sequencer rule, not built yet. The benches repeat PAR3 before DIS and before PD.
     - sequencer bench (pending)
   * - R11
     - VBN takes about 4 us to recover from power-down.
     - Minor
     - The start-up bench holds DIS for more than 10 us before stepping, and the pulse
       switch is on the sink's drain.
     - ``startup``
   * - R12
     - 50 kHz is not a whole number of 10 MHz ticks.
     - Minor
     - Characterization uses a 12 MHz sequencer clock (40 ticks a step).
     - sequencer bench (pending)
   * - R13
     - MDU conducts at start-up only once MP1's channel is on.
     - Minor
     - None needed, nothing drives OUT then.
     - ``startup_device_voltage``
   * - R14
     - The probe drains C_2 and C_3 during a long dwell.
     - Minor
     - Dwell is clamped in the sequencer (pending); the test-mode bench holds 12 us.
     - ``testmode_droop``
   * - R15
     - The plan's own numbers give a PRF of 1.75, short of the stretch 1.8.
     - Minor
     - Levers listed for later: a 25 nA reference, shorter pulses, merged bottom plates.
     - ``prf_stretch`` (printed)
   * - R16
     - CI time.
     - Minor
     - One staircase takes 61 s of analysis on one core (run ``sim-tt``), and the whole
       sign-off 365 to 410 s of simulation on 8 cores (run ``ci-final``, the CI run of the
       commit carrying this table). The fault aims at
       the power-down bench, which runs at one corner.
     - ``.ci/run`` time
   * - R17
     - The sequencer's dead and hold times were never simulated against the shifter.
     - Minor
     - Not built yet; the start-up bench will be driven by the sequencer through
       ``d_cosim``.
     - startup (pending)
   * - S1
     - A step up pulls the parallel stages below VSS, which can flip stage 3's latch
       while its pulse is still on, and forward-biases junctions.
     - Serious
     - The shifter latch flips only at the end of its pulse (40 to 80 ns over the
       corners), and MS then waits a further 40 to 90 ns of dead time, so the pulse is
       over before MS starts its slow turn-on (stage 3, run ``ci-final``). MOS junctions are in the
       models; p-well junctions are checked by ``pwell_forward_v`` (our own rows
       ``pwell_bias`` and ``testmode_pwell_bias``, still open at 0.56 V against 0.4 V).
     - ``levels``; ``pwell_bias``
   * - S2
     - The device-voltage rows let a 1.8 V device see twice its rating.
     - Serious
     - The measurement also gives ``vdev_thin_ratio``, the worst thin-oxide terminal
       pair over its 1.95 V rating, judged by our own row ``thin_device_voltage``, and the
       MP latch moved to thick oxide. The locked ``vdev_ratio`` is unchanged. The row is
       still open at 1.23 (ground-side delay nodes kicked past the rails).
     - ``thin_device_voltage`` (open)
   * - S3
     - A dwell clamp in microseconds has no clock rate to count from.
     - Serious
     - Sequencer rule, not built yet: a clock-frequency parameter sets the dwell clamp
       and the 10 us start-up minimum, and the sequencer bench runs at two clock rates.
     - sequencer bench (pending)
