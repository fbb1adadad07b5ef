Design review
=============

The plan was reviewed before any circuit was drawn: review passes that were given only
the requirements and the plan worked concrete cases through it by reading and hand
calculation against the specification, and a second set of cases came later from
another reading. The table keeps each case that held for the plan, how the design
answers it, and which run covers it. Where the first cut departs from the plan's fix,
the reason is given.

Closing the corners changed how the floating latch is set, how the shifter times its
pulse, how the cascode sources ride on VCAS and how the gate driver builds its slow
edges. That change went through the same kind of review: one review pass, given only
the specification and the changed leaf cells, worked failing cases through it by
reading and hand calculation, with the kit's model cards, and ran no simulation. Its
findings are V1 to V4 below, and C1 to C6 are the cases that started the work.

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
       start of the series entry pulls its GPB node down and turns MP off. The gate
       driver lets GS fall only once GN has been sensed low and POFF has been seen high,
       and POFF ends when an LVT PMOS senses GS about 0.45 V below VP, before MS
       conducts.
     - staircase ``levels``, ``prf``, ``step_dev_pct``; printed ``charge_lost_c2_pc``
       and ``charge_lost_c3_pc``
   * - R2
     - Return current through MS lifts VNU above VP_k on steps down, over-stressing
       devices that straddle two domains and forward-biasing MS's drain junction.
     - Serious
     - Every device of MP's gate drive is thick oxide. MP is turned off by a
       pull-down of GPB through a POFF-gated device in domain k's p-well, and turned on
       by a PMOS from VP_k that pulls GPB up, so nothing from below takes GP under VNU.
       MS is 30 um wide and MN and MP turn on slowly, so the return current ramps up.
     - ``vdev_ratio`` on all three benches; ``pwell_forward_v`` (OUT over VP3)
   * - R3
     - Isolated p-wells with their deep n-well on VDD conduct at L3.
     - Serious
     - MDU's deep n-well is on OUT rather than VP2, because MID charges to nearly VP2
       at L3 and is left there when VP2 steps down, while OUT never falls below MID. The
       shifter cascodes sit in a deep n-well island on VCAS, as the plan has it, and each
       cascode source is coupled to VCAS by 50 fF, so the sources follow VCAS down as
       well as up (C4). Every deep n-well carries the kit's ``diode_ps2dn``. The kit's
       ``diode_pw2dn`` stops ngspice and is left out, so the p-well bias is checked from
       the waveforms instead (listed as open).
     - ``pwell_forward_v`` on all three benches; ``top_level``; ``testmode_droop``
   * - R4
     - A reset or ``enable`` drop at L3 crowbars VDD into the discharge pair.
     - Serious
     - The sequencer resets every phase, DIS and PD low, and then runs the ordered
       walk-down, the same one as on enable low, sleep, wake and test-mode exit. The
       test-mode bench drives that walk after a reset during the L3 hold.
     - testmode ``vdev_ratio``; the sequencer bench (walk-down from every level and on
       every mode change, the model's hazard count); the start-up bench through the
       sequencer
   * - R5
     - Charge left on a cascode source flips a lifted weak latch.
     - Serious
     - The cascodes drain into the receiver nodes SETB and RSTB, never into the latch,
       and their sources follow VCAS through 50 fF, so a VCAS step refills a source with
       about 10 fC from its receiver node, a 0.15 V dip against a set PMOS threshold of
       at least 0.79 V (V review). MP's cascode sources are driven both ways, so they
       keep no charge.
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
     - The bench feeds IBIAS through 22 MOhm from VDD (11 MOhm before the reference
       went to 50 nA), and the bias block parks the pin at VDD in power-down.
     - ``powerdown_current``; planted fault ``bias_switch_tied_on``
   * - R10
     - A missed PAR3 pulse before DIS crowbars VDD.
     - Minor
     - The sequencer's walk raises a PAR3 edge before every DIS rise and before PD,
       dropping PAR3 for a dead time where it is already high.
     - sequencer bench (``failures``)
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
     - One staircase at tt takes 32 s of analysis on one core, and the whole of
       ``.ci/run`` 5.5 to 8 minutes on 8 cores, with six corners and 48 mismatch runs
       (run ``ci-closing``). The planted faults aim at short
       benches: the power-down bench, which runs at one corner, and the 3 us latch bench.
     - ``.ci/run`` time
   * - R17
     - The sequencer's dead and hold times were never simulated against the shifter.
     - Minor
     - The start-up bench runs the sequencer itself inside ngspice through ``d_cosim``
       (Icarus), from empty capacitors at every corner, so its dead time (one 12 MHz
       tick, 83 ns), hold time and start-up interval meet the extracted stage.
     - ``startup`` and ``startup_device_voltage``
   * - S1
     - A step up pulls the parallel stages below VSS, which can flip stage 3's latch
       while its pulse is still on, and forward-biases junctions.
     - Serious
     - A pulse now drives only the receiver node of its own direction, so a stage
       pulled below VSS while its pulse is on pulls that node further the same way,
       and the other receiver node is not pulsed. MS starts its slow turn-on after the
       driver's dead time. MOS junctions are in the models, and p-well junctions are
       checked by ``pwell_forward_v`` (our own rows ``pwell_bias`` and
       ``testmode_pwell_bias``).
     - ``levels``, ``levels_mismatch``; ``pwell_bias``
   * - S2
     - The device-voltage rows let a 1.8 V device see twice its rating.
     - Serious
     - The measurement also gives ``vdev_thin_ratio``, the worst thin-oxide terminal
       pair over its 1.95 V rating, judged by our own row ``thin_device_voltage``. The
       locked ``vdev_ratio`` is unchanged. After three attempts the row is out of reach
       (C5).
     - ``thin_device_voltage`` (printed unmet)
   * - S3
     - A dwell clamp in microseconds has no clock rate to count from.
     - Serious
     - Sequencer rule, not built yet: a clock-frequency parameter sets the dwell clamp
       and the 10 us start-up minimum, and the sequencer bench runs at two clock rates.
     - sequencer bench (pending)
   * - C1
     - The floating latch is set with no margin. At sf_cold stages 2 and 3 never step,
       and at ff_cold 7 of 16 mismatch samples never step at all. With 20 fF of wiring on
       Q and QB, the landed latch takes longer to cross over than its pulse lasts
       (margin 0.61 to 0.71, run ``latch-landed``).
     - Serious
     - Each cascode drains into a receiver node of its own with a weak pull-up, and a
       2/0.5 PMOS on that node sets Q or QB with the full domain overdrive. The weak
       latch only holds the state. The margin is 3.25 at worst (ss_hot) over the
       thirteen corners of run ``sweep2``.
     - ``set_margin`` at every corner; ``set_margin_mismatch`` (16 samples at ss_hot);
       ``levels_mismatch`` (16 samples at ff_cold and sf_cold); planted fault
       ``set_device_swapped``
   * - C2
     - Corners outside the locked five: sf_cold (sf, 1.7 V, -40 C) failed on the landed
       design with 2 of 7 levels.
     - Serious
     - Every bench ran once at eight crossings (sf and fs at 1.7 V and -40 C and at
       1.95 V and 85 C, ff at 1.7 V and 85 C, ss at 1.95 V and -40 C, ss at -40 C with
       low passives, ff at 85 C with high passives) on the changed design, run
       ``sweep2``, and every locked row held. sf_cold is kept as a corner of our own
       configuration.
     - every row at sf_cold
   * - C3
     - The leaf schematics were written by a script from SPICE and could not be read.
     - Minor
     - The five leaves are drawn in xschem, which netlists them into ``build/``. Their
       netlists hold the same device statements as the generated ones in another order,
       and the staircase at tt agrees within 0.3 % (runs ``sweep1`` and ``run1``).
     - every bench
   * - C4
     - Our own ``pwell_bias`` row: stage 3's PCAS is stranded 0.52 V over VP3 after VCAS
       steps down from L3 (ff_cold).
     - Minor
     - Third attempt, a change of circuit: each cascode source follows VCAS through a
       50 fF MIM capacitor, and the cascode island's deep n-well is on VCAS. Met at
       every corner (0.36 V at worst, ff_cold, run ``sweep2``).
     - ``pwell_bias``, ``testmode_pwell_bias``
   * - C5
     - Our own ``thin_device_voltage`` row: 1.23 times the 1.95 V rating at ff_hot.
     - Minor
     - Third attempt, a change of circuit: current-starved edge detectors and driver
       delays whose long devices never switch. At the fast corners VDD equals the
       rating, so the row allows no excursion past a rail, and the floating domains
       always have nodes that lag or kick 0.1 to 0.45 V. Out of reach at 1.20 (ff_cold,
       run ``sweep2``), with its three attempts in the row.
     - ``thin_device_voltage`` (printed unmet)
   * - C6
     - Deep n-well capacitance was an estimate in the wire loads.
     - Minor
     - Every deep n-well carries the kit's ``diode_ps2dn`` in its leaf, and the
       estimates left the wire loads.
     - every bench
   * - V1
     - A step within about 4 us of wake or power-up: VBN is still low, the sink weak
       and the pulse cut short, so a link can miss its set.
     - Minor
     - The first step after PD falls, and after start-up, waits at least 10 us (R11).
       The sequencer keeps it from ``CLOCK_HZ``. Its refresh walk on wake fires while
       VBN recovers, so those PAR pulses may not land; that is harmless because the
       sleep walk left every link parallel, and no SER edge comes before the 10 us.
     - ``startup`` through the sequencer; sequencer bench (start-up interval after
       reset and wake)
   * - V2
     - The always-on long devices of the gate driver kept their channels charged to
       the rail and shared that charge into the delay node whenever the short switch
       closed, so the dead time fell to 21 ns at ff_cold (run ``run1``).
     - Minor
     - The long devices sit on the output nodes and the short switches on the rail side.
       The dead time is 36 to 84 ns over the corners, at a cost of about 0.08 uW of
       gate charge at tt. The RC delays have since given way to break-before-make by
       feedback (see "Less energy per edge" below).
     - ``levels``, ``settling``; printed ``charge_lost_c2_pc`` and ``charge_lost_c3_pc``
   * - V3
     - During the supply ramp the cascode sources follow VCAS while their drains (SETB,
       RSTB) wait for the pull-ups to conduct, so each cascode's drain junction is
       forward-biased, up to 0.57 V in stage 3 at ss_cold (run ``run1``).
     - Minor
     - None. It happens only while VDD ramps and passes a few tens of fC, and the
       p-well stays below its deep n-well throughout. The coupling capacitor stays in
       stages 1 and 2, because one drawn stage serves all three.
     - ``startup`` (p-well to deep n-well printed)
   * - V4
     - The reviewed leaves gave no device its junction areas, and SCAS and PCAS have no
       wiring estimate.
     - Minor
     - The leaves are simulated from their xschem netlists, in which the kit's symbols
       give every transistor its junction areas. SCAS and PCAS are internal to the
       shifter, so their wiring comes with the drawn stage's extraction.
     - every bench; the drawn stage (pending)

Less energy per edge, and junctions to their wells
--------------------------------------------------

The work on the stretch PRF changed how the gate driver times its edges, how the
level shifter and the bias mirror make their pulses, and how the switch cell turns MP
on. That change went through the same kind of review: one review pass, given only the
specification and the four changed leaf cells with the netlists that join them,
worked failing cases through them by reading and hand calculation with the kit's
model cards, and ran no simulation (run ``review-edge``). Its findings are E1 to E6. B5, B6 and L1 to L11
are the cases of the plan's last section and of the reading of the landed design that
this work had to answer. L1 to L3 and L12 belong to the sequencer's mode changes and
to the whole drawn driver, and are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B5
     - A pulse at a third of today's leaves the floating latch no set margin.
     - Serious
     - The pulses were not shortened that far. At a 50 nA reference the sinks carry
       7.7 uA at tt and the pulses last 43 to 58 ns on the extracted stage, and a
       small PMOS gated by the receiver node pulls the latch's other node down while
       the pulse is on, so the latch crosses over sooner. The set margin is 4.54 at
       ss_hot.
     - ``set_margin`` at every corner, ``set_margin_mismatch`` (16 samples at ss_hot)
   * - B6
     - MDL sees 1.93 VDD during L3 at ff_hot, and only a third device would bring it
       lower.
     - Moderate
     - None in this work: the pair stays and the row keeps its 2 VDD limit (E1 adds a
       case for the drawn pair).
     - ``device_voltage``
   * - L1
     - A reset held (or the clock stopped) with the ladder lifted freezes it with DIS
       off.
     - Serious
     - Open. It belongs to the sequencer's reset and mode-change work.
     - none yet
   * - L2
     - In sleep every PAR stays high and PD grounds VBN, so each PAR edge detector's
       delay node floats.
     - Moderate
     - Open, with L1.
     - none yet
   * - L3
     - Wake drops DIS before VBN is back.
     - Moderate
     - Open, with L1. The wake-up kick of the bias mirror now brings VBN within 2% in
       4.8 us at ss_cold, inside the start-up interval.
     - none yet
   * - L4
     - No PMOS drain or source is checked against its n-well.
     - Serious
     - ``crestmeas`` checks every MOS drain and source against its body
       (``junction_forward_v``), with tests. It found MP's gate latch pulled below its
       own p-well on every parallel entry (0.78 V at tt) and the POFF cascode's
       p-well over GPB (0.57 V). MP is now turned on by pulling GPB up from VP, the
       POFF device sits in the domain's p-well on VN with its gate on POFF, and both
       read under 0.05 V. C2 and C3 still charge through MP1's and MP2's drain
       junctions while VDD ramps below the thick-oxide thresholds (0.97 V at tt);
       that row stays pending.
     - ``junction_bias``, ``testmode_junction_bias``, ``startup_junction_bias``
       (pending)
   * - L5
     - Thin-oxide overstress comes from series stack nodes that float while both
       devices are off.
     - Minor
     - Fourth attempt: keepers on the edge detectors' stack nodes, and a gate driver
       whose every stack node has a keeper. The row improved from 1.15 to 1.11 at
       ff_cold and is still missed.
     - ``thin_device_voltage`` (printed unmet)
   * - L6
     - The integrator lacks absolute maxima, the IBIAS pin level, a supply ramp, and a
       run with decoupling and a package model.
     - Minor
     - Open. It belongs to the whole drawn driver.
     - none yet
   * - L7
     - The set-PMOS fault is a listed miss, yet LVS of the drawn stage compares against
       the patched schematic.
     - Minor
     - The fault is planted in the stage's configuration with ``fails = "lvs"``.
     - the stage's sign-off (``set_device_swapped``)
   * - L8
     - The test-mode droop skips any hold without 11 us free of edges.
     - Minor
     - The measurement fails when the hold after SER1 (the top level) is not measured,
       with tests.
     - ``testmode_droop``; ``tests/test_measure.py``
   * - L9
     - The model bench's level and hazard counts are judged by no row.
     - Minor
     - Our own rows ``model_levels`` (at least 7) and ``model_hazards`` (0).
     - ``model_levels``, ``model_hazards``
   * - L10
     - The reset test samples three instants.
     - Minor
     - It watches all ten outputs on both clock edges from reset to the first SER3
       after release, and fails if SER3 never rises within 2000 clocks.
     - ``sequencer_reset``
   * - L11
     - The p-well diode row calls itself out of reach with attempts that name no run.
     - Minor
     - The pending row states its reason plainly and says that those trials have no
       run name.
     - ``signoff/pending``
   * - E1
     - The discharge pair's middle node MID has no pull-down from L1 to L3, so it
       follows OUT through the p-well to deep n-well junction capacitance, which the
       schematic leaves out with the kit's p-well diode. The review estimates MID at
       3.9 V at L3 (1.8 V), so MDL would hold about 2.1 VDD.
     - Moderate
     - Open. The pair is still schematic, and the drawn driver will carry the
       junction's extracted capacitance. A capacitor from MID to VP2 (about 70 fF) is
       the proposed fix.
     - ``device_voltage`` once the pair is drawn
   * - E2
     - The receivers hold only while their stage's VN is at 0 V when it fires. Another
       step order would put 2.4 to 2.8 V across the thin-oxide receiver devices.
     - Minor
     - The sequencer allows a link to change only while every lower link is parallel,
       which is exactly that order.
     - sequencer bench (``failures``)
   * - E3
     - After power-up with PD low there is no bias kick, and VBN takes several
       microseconds to reach its operating point.
     - Minor
     - The sequencer's first SER3 comes after its walk-down and the 10 us start-up
       interval, about 18 us after reset is released; VBN is within 1% 10.8 us after
       the ramp at ss_cold.
     - ``startup`` at every corner
   * - E4
     - Nothing in the cells interlocks DIS with stage 3's MS.
     - Minor
     - The sequencer raises DIS a hold time (1 us) after PAR3.
     - sequencer bench (``failures``)
   * - E5
     - The mirror is 1:200 by W/L, but the reference diode (L = 2) and the sinks
       (L = 1) differ in length and threshold.
     - Minor
     - The currents are taken from simulation: 7.7 uA in each sink and 0.29 uA in
       each timer at tt with 45 nA of reference.
     - ``set_margin``; ``edge_energy``
   * - E6
     - Start-up breaks the 0.4 V junction rule while VDD is below about 1 V.
     - Minor
     - None in the cell: MP behaves as a diode until its channel conducts, and a
       10 us ramp needs 27 uA into each flying capacitor. The row stays pending.
     - ``startup_junction_bias`` (pending)
   * - D1
     - Datasheet statements the shipped driver does not bear out: the probe-on step
       rule, lowest staircase frequency, returned charge and power-up link refresh.
     - Minor
     - Datasheet and sequencer header corrected.
     - documents only
