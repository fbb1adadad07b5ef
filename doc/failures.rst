Design failures
===============

Each entry is a failure met while bringing up the transistor-level ladder, with its
cause and the fix that went in. Figures are from ``signoff sim`` runs of the named
bench on the schematic, at the corner given, or at tt where none is given. The
entries from "Floating latches set with no margin" on come from closing the corners:
their figures along the way are from run ``explore`` (``signoff sim`` on scratch
configurations while the change was made), and their final figures name their run.

Flying capacitor of 1.8 pF
--------------------------

The first staircase drooped far more than planned. The MIM instance carried ``MF=82``
alone, and ngspice multiplies only by ``m``, so each flying capacitor was one 1.82 pF
unit. The MIM instance now carries ``MF`` and ``m`` together (82 units, 149 pF), as the
kit's xschem symbol writes them from its one ``MF`` attribute.

No operating point for the ladder
---------------------------------

The DC operating point of the whole ladder never converged, through gmin and source
stepping alike. The floating latches have three solutions each and the upper plates
have no DC path while a link is off. The staircase, test-mode and power-down benches
now start parked at L0 from initial conditions (``uic``) on the plates, the latch nodes
and VBN. The start-up bench needs none, because it starts with VDD at 0 V.

The initial conditions first named ``xdut.xstageK.xshift.q``. Q and QB are ports of the
shifter, so ngspice names them ``xdut.xstageK.q``, and the wrong names gave an ``.ic``
syntax error.

The kit's p-well diode stops ngspice
------------------------------------

With the kit's ``diode_pw2dn`` on the isolated p-wells, every transient stopped within
the first microsecond with "timestep too small", whether from a supply ramp or from
initial conditions. Bisection on single wells showed the diode on a floating p-well
(a cascode source whose switch is off) as enough to stop it, and later the domain
p-well too, at the top level. Series well resistance, ``gmin``, ``rshunt``, gear and
folding the perimeter into the area did not help. The p-well diodes are left out of
the leaves, and ``crestmeas`` checks the bias of every p-well against its deep n-well
from the waveforms (``pwell_forward_v``), against the 0.4 V junction criterion of the
plan.

The ``diode_ps2dn`` diodes (deep n-well to substrate) converged at first. At the cold
corners ngspice then stopped at the initial point and named a ``diode_ps2dn`` instance,
so they were taken out and their capacitance went into the wire loads as estimates.
That failure turned out to be a model bin (see below). The diodes are back in the
leaves, one for each deep n-well with its estimated area and perimeter, and the
staircase runs with them at every corner (ss_cold and ff_cold were the first runs).

Cascode sources pumped above their deep n-well
----------------------------------------------

The first run with the p-well check showed CON, the source of MP's turn-on cascode,
0.72 V above VP in stage 2. When the domain above lifts, the cascode's drain couples
charge into its source, and with the switch below it off nothing takes it away. CON
and COFF are now driven both ways by an inverter in the domain (a PMOS to VP beside the
NMOS switch), so between pulses the cascode sits at zero gate-source voltage.

The shifter cascodes of stage 3 showed the same at L3 to L2 (PCAS 0.68 V over VCAS),
because VCAS (VP2) falls by VDD while PCAS is left high. Holding PCAS at VCAS was tried
and fought the latch's low node through the cascode, which raised the supply power to
28 uW. The cascode p-wells now sit in the stage's deep n-well on VP, which never falls
below VCAS, and the excursion is 0.4 V.

MDU's p-well over VP2
---------------------

With the discharge pair off at L3, MDU's source (MID, also its p-well) charges through
subthreshold current to within 50 mV of VP2. When VP2 steps down by VDD at L3 to L2, MID
stays behind and sat 0.56 V over VP2 at ff_hot, which would forward-bias a deep n-well
on VP2. MDU's deep n-well is now on OUT, which never falls below MID.

Trapezoidal ringing on floating series nodes
--------------------------------------------

With the default trapezoidal integration, the series node of a NAND in the shifter's
edge detector rang to 24 V and stayed at 7 V, and ``vdev_ratio`` read 13. Every run now
uses ``method=gear``.

Thin-oxide MP latch over-stressed
---------------------------------

Entering parallel, MP's turn-on pull-down takes GP to VN while the domain above is still
on its way down, so the thin-oxide PMOS of the MP latch saw 2.47 V. The MP latch is now
thick oxide, as every device of MP's gate drive should have been.

Step-down drop across MS3
-------------------------

In the test-mode bench the 10 pF probe adds to the 5 pF load, and at L2 to L1 the return
current through MS3 lifted OUT 0.53 V above VP3. MS went from 16 to 24 um, and MN and MP
now turn on through a 10 um long pull-up loaded by a 34 fF gate, so the current ramps up.
That left 0.43 V at ff_hot, still over the 0.4 V criterion, and MS went to 30 um.

Thin-oxide delay devices kicked below VSS
-----------------------------------------

The thin-oxide row (our own, from the design review) reads 1.12 to 1.23 times the
1.95 V rating. The worst device is always in a ground-side edge detector: when an input
edge arrives, the channel charge of the 8 um device that was on couples into the delay
node and kicks it about 0.5 V past the rail. Making the device that turns off short
(0.5 um) removed the kick, but it also shortened the pulse, and at ff_cold and ff_hot
the stage-3 latch no longer flipped (no step at all). That change was reverted, and the
row stays open.

Stacked long devices and floating middle nodes
----------------------------------------------

A slow gate ramp was first built from two 20 um long devices in series, because the
kit's thin-oxide models stop at 20 um. The middle node, floating while both were off,
simulated at 60 to 70 V. A single 20 um device with a gate load does the same job.

Devices with no model bin
-------------------------

A 40 um long thin-oxide device has no model in the kit (the bins stop at 20 um), and a
0.42 um wide, 20 um long one stops ngspice at both slow corners ("Pclm is not positive").
The long devices are now at most 10 um long, or 0.5 um wide where they are 20 um long.

Slow corners with starved delays
--------------------------------

At ss_cold the ladder did not step at all. The edge detectors' 20 um long stages made a
pulse of several hundred nanoseconds, and the thick-oxide reference switch had so little
overdrive that the mirror ran at a tenth of its current. The delay stages are now 8 um
long into a 34 fF load, and the reference switch is thin oxide.

Supply voltage in the start-up bench
------------------------------------

``vtop_ratio`` read 3.05 in the start-up bench, because the measurement took VDD as the
mean over the run, ramp included. It now takes the median.

Floating latches set with no margin
-----------------------------------

At sf_cold stages 2 and 3 never stepped, and under mismatch at ff_cold 7 of 16 samples
never stepped at all. Each cascode drained straight into a latch node, so a pulse
pulled QB down and Q then had to rise through the latch's own 0.42/8 PMOS before the
pulse ended. That PMOS is weak by necessity, because its twin on the other side is
what the pulse must overpower, and the latch's skew toward parallel made it weaker
still. The new ``latch`` bench puts 20 fF of wiring on Q and QB and gives the pulse
length over the time the latch takes to cross over: 0.71 at tt, 0.65 at ff_cold and
0.61 at sf_cold on the landed shifter (run ``latch-landed``), so the latch only
finished after its pulse.

Each cascode now drains into a receiver node of its own (SETB, RSTB) with a weak
always-on pull-up, and a 2/0.5 PMOS gated by that node pulls Q or QB up with the full
domain overdrive. The sink no longer fights a latch device, and the margin is 4.8 at
tt and 3.25 at worst (ss_hot, run ``ci-closing``). The weak latch only holds the state.

Edge-detector and driver delay nodes kicked past the rails (third attempt)
--------------------------------------------------------------------------

The third attempt at the thin-oxide row changed the circuits rather than the sizes.
The edge detectors now time their pulse with a current-starved delay: a short switch
discharges the delay node through a thick-oxide source on VBN, whose gate never
moves, so no long channel dumps charge into the node, and the pulse now tracks the
sink current. In the gate driver each long device whose gate swung became an
always-on long device away from the output, behind a short switch. The delay nodes
no longer set the figure, but the row is still missed: 1.20 at ff_cold (run
``ci-closing``), set by the series node of the POFF NOR (2.35 V across ``xmpo_p2``),
with the receiver nodes, the
latch nodes and the NAND stack nodes 0.1 to 0.45 V past their rails behind it. At the
fast corners VDD is 1.95 V, the rating itself, so the row allows no excursion past a
rail at all, and a floating domain that moves by VDD in a hundred nanoseconds always
has nodes that lag or kick. The row is marked out of reach with its three attempts.

Cascode sources stranded above their deep n-well
------------------------------------------------

With the receiver nodes idle at VP, nothing drained stage 3's cascode sources after
VCAS (VP2) stepped down from L3, and at L2 to L1 PCAS sat up to 0.52 V over VP3
(``pwell_bias``, sf_cold), held only by the cascode's drain junction. A 50 fF MIM
capacitor from each cascode source to VCAS now makes the source follow VCAS down and
up. With the cascode deep n-well still on VP, the start-up bench then showed 0.61 V
(tt) and 0.77 V (ss_cold) during the supply ramp, because VP2 leads VP3 by a diode
drop while the sources followed VP2. The cascode island's deep n-well is now on VCAS,
as the plan first had it: the sources follow VCAS and stay below it in every
transition, the ramp included, and the row reads 0.36 V at worst (ff_cold, run
``ci-closing``).

Junction areas in a scratch netlist
-----------------------------------

While the driver change was tried from its SPICE source directly, the start-up bench
read 2.4 x VDD on the new middle node between a short switch and its long device.
That netlist had no junction areas, which only the kit's xschem symbols add, so the
node floated with no junction at all. Netlisted through xschem it reads 1.84 x VDD
(run ``ci-closing``).

Faster MN turn-on in the test-mode walk-down
--------------------------------------------

With the new driver the test-mode p-well row read 0.416 V at ff_cold: OUT over VP3
during the walk-down after a reset at L3, when the 5 pF load and the 10 pF probe
return through MS3. The always-on long PMOS no longer loses charge to a swinging
gate, so MN and MP turned on a little faster. The long PMOS went to 0.42 um wide and
the GN load from 2/2 to 4/2, and the figure is 0.38 V (run ``ci-closing``).

The drawn stage
---------------

The entries below come from drawing the stage in Magic. Their figures are from
``signoff extract`` and Magic's DRC on the layout as it stood, and from run
``drawn-sims`` (``signoff sim`` of single benches on the extracted stage).

Deep n-well diodes that Magic does not extract
----------------------------------------------

The leaves carried the kit's ps2dn diode on each deep n-well, so that the schematic
saw the well's junction to the substrate. Magic extracts a deep n-well as a plain
capacitance to the substrate (120 aF/um2 and its sidewall), and extracts the ps2dn
device only under the photodiode marker, so LVS of a test cell with one deep n-well
found the diode in the schematic and none in the layout. The diodes are out of the
switch cell and the level shifter, and the extracted capacitance stands in for them
in every bench. A deep n-well never forward-biases here, because each sits on a node
at or above the substrate, so nothing is lost but the junction's nonlinearity.

Thin taps in a thick-oxide n-well
---------------------------------

The first switch domain was drawn with the kit's ``deep_nwell_draw``, whose ring tap
is a thin-oxide n-tap. With MS and the hold PMOS in the same n-well, that n-well is a
high-voltage one and Magic's DRC gave diff/tap.21 on the ring. The domain now uses
``mvdeep_nwell_draw``. For the same reason the switch domain cannot share an n-well
with the gate driver's thin devices, so it has a deep n-well of its own, 7 um from the
driver's, with VN, GS, GN, POFF and VP carried across on metal2.

Ring taps of abutted deep n-wells
---------------------------------

The shifter's floating half and the gate driver are both on VP and were first abutted
so that their deep n-wells would merge. Each cell draws its own ring, and the two
n-tap rings then overlapped at the shared edge: licon.2 and an overlap of contacts
between subcells. The driver now sits 1.2 um to the right, and the top cell fills the
gap with deep n-well and n-well and carries VN, Q, QB and VP across on metal2.

VNU run over MP's drain risers
------------------------------

The first LVS of the switch cell reported VP shorted to VNU and VPU. The metal3 run
that carries VNU from MS's drains went on past the domain into MP's island and
crossed the metal3 risers that take MP's drains (VP) to the plate bus, and from there
the latch sources (VPU). VNU now turns down at the edge of the domain and enters the
island below MP.

Initial conditions on MP's gate latch
-------------------------------------

With the extracted stage in the ladder, every staircase run stopped at once with an
``.ic`` syntax error on ``xdut.xstage1.xcell.gpb``. Sign-off renames a drawn cell's
inner nets (``xcell_gpb`` in the flat extraction) only where the deck itself
instantiates that cell, and the ladder's stages sit one level down, inside the SPICE
top level. The decks no longer set MP's gate latch: GN holds it on at L0, and the
runs start from the same parked state (staircase at tt: 7 levels, PRF 1.64). The other
start values moved from an included file into each deck, where the renaming reaches
them.

A schematic-only fault on a drawn cell
--------------------------------------

The planted fault that swaps the set PMOS's width and length patches the level
shifter's schematic. Once the stage is drawn, the ladder's benches simulate its
extraction, so that slip no longer reaches any bench, and only LVS can see that the
schematic and the layout disagree. A second circuit fault now reaches the set margin
through a cell that is still simulated from its schematic: the bias mirror's
reference diode drawn at ten times its width, which leaves every pulse sink at a
tenth of its current. At tt, ff_cold, ss_cold and ff_hot no latch is set (margin 0),
and at ss_hot the margin drops from 3.96 to 2.69 (run ``fault-trial``).

The model and the sequencer
---------------------------

The model's first staircase gave a PRF of 2.12 against 1.64 on the transistors at
tt. Its testbench took the energy at the start of the measured cycle with the edge
and bias totals of the end, so the cycle lost exactly those two terms. With each
total taken at both ends the model gives 1.66 (run ``model-sims``).

Two corners of the model bench ended with exit -9 and no output. The raw-file reader
had just been switched to spicelib, which grew past 22 GB reading one 87 MB staircase
file, and the kernel killed those processes. The hand-written reader came back, and
both corners then ran (run ``model-sims``).

The transistor staircase at code 1 first stopped with "asserting edge 2 of the
cycles is par3". The model bench measured it with the code-3 cycle order, and the
charge-lost figure then had no series entry to take a worst of. The measurement now
takes the code, and reports charge lost only for a capacitor that a series entry of
that code lifts (run ``model-check``).

With the model, the sequencer, the flow and the start-up bench through the
sequencer, ``.ci/run`` took 33 minutes on 8 cores (run ``ci-model1``), over the 30 it
aims at. The 54 staircase runs of the ladder's sign-off are 68% of its simulation time.
The block deck was shortened from 10 to 4 us, the model brings OUT up to date every
1 us once the network has settled (the sequencer bench went from 55 to 31 s), and
``make test`` runs the stage's sign-off beside the ladder's. ``.ci/run`` then took
29.3 minutes (run ``ci-model``), which leaves little room under 30: the staircase's
mismatch runs are the next thing to look at if a bench is added.

The first short block deck failed ``model_agreement`` at ss_cold by 27% (run
``ci-model2``): it gave an edge energy of -1.2 pJ and a standing draw of 189 nA. At the
cold corners a stage draws about 0.9 uA from VP for about a microsecond after the
start (seen on stage C's VP ammeter at ss_cold), as its domains settle from their
start values, and the short deck took its standing currents and its lift inside that
time. The lift and the edges now come
after 1.4 us, as in the 10 us deck, and the figures at all six corners lie within
2.6% of the 10 us deck's, apart from the domain's standing draw, which is now taken
1 us after its lift and reads two to three times higher (run ``model-sims``).

Less energy per edge
--------------------

The work on the edge energy started from a split of one stage's edge by supply on the
schematic (stage C of the block deck with the shifter's pull-ups, set devices and
latch, the gate driver and the switch cell each on an ammeter of its own). At tt an
edge cost 1.77 pJ there and 2.30 pJ on the extracted stage. The figures below are
from ``signoff sim`` runs on scratch configurations of the changed leaves (run
``edge-explore``), on the schematic unless the extracted stage is named.

The receiver pull-up was not where the charge went. The first reading took most of the
shifter's charge for the pull-up fighting the pulse sink, with the sink's own current
coming from VN through the clamp. A split of the pull-up's current showed only about
0.026 pC of fight per edge. The rest recharges the receiver's MOS capacitor from near
0 V and refills the cascode source, and the clamp carries nothing because SETB never
goes below VN. A 0.5/20 pull-up saved 0.024 pJ an edge. The cascode-source capacitor
was halved (24.5 fF, still five times the extracted wiring on SCAS), and the pull-up
stays 0.42/8.

Most of the set PMOS's charge was crowbar current into the latch. The latch NMOS on Q
took 0.099 of the set device's 0.153 pC, because QB fell only through the weak latch
NMOS on its side, and QB first overshot VP (2.03 V at 1.8 V), which also made that NMOS
the shifter's worst thin-oxide device. A small PMOS from QB to VN, gated by SETB, now
pulls QB down while SETB is low (and its mirror image pulls Q down while RSTB is low).
The crowbar fell to 0.036 pC and the set margin at tt rose from 4.99 to 5.82.

At a 50 nA reference the landed shifter lost its margin: 1.00 at fs_cold, 3.10 at
ss_cold and 3.65 at sf_cold, with half-strength sinks and a 0.4 uA timer into 34 fF.
The mirror is now 1:200 by W/L to each sink, and the timer capacitor a quarter of its
area. A first try with a reference diode of the sinks' length (0.5/1 against 4/1
timers) gave 20 ns pulses and a margin of 1.50 at ss_hot, because devices of
different length do not mirror by W/L alone, so the reference diode is 0.5/2.

VBN took 10.2 us to reach 90% after power-down at 50 nA (ss_cold), against the
sequencer's 10 us start-up interval. The bias mirror now gives VBN a short kick on
wake from a node (ARM) that charges in power-down, and VBN is within 2% in 4.8 us. The
first kick fired at every bench start, because it held its own node low in
power-down and that node started at 0 V under initial conditions; VBN overshot to
1.10 V at ff_hot and the latch pulses at tt shortened from 42 to 30 ns. ARM starts low
at power-up, so only a wake from power-down kicks. The benches start VBN at 0.9 V,
because at 0.7 V it was still rising towards its cold-corner value (0.91 to 0.93 V)
at the first edge, which failed the latch bench at fs_cold and gave the block deck an
invalid edge energy at ss_cold.

The gate driver's break-before-make by feedback went through several failures before
it held at every corner and under mismatch:

- A thin-oxide PMOS cannot sense GS, because its threshold (about 1.0 V) is that of MS
  itself. POFF fell only after MS had started to lift, and GPB was pulled 0.73 V below
  VNU. The sense device is an LVT PMOS (about 0.45 V).
- The LVT sense leaked 74 nA at ff_hot and 183 nA at fs_hot while its series node was
  held at VP. Keepers now tie that node to VN in parallel.
- The POFF NOR's channel kicked the floating sense node GSB by +0.3 V (and by -0.2 V in
  the other stack order). GSB now drives only an inverter pair, and the clearing
  device that injected -0.29 V into GSB at ff_cold is 0.15 um long.
- Long devices on the output side pushed GS 0.25 V over VP and GN 0.26 to 0.56 V under
  VN, and two of them in series floated their middle node far past the rails. The
  long devices sit on the rail side.
- Rail-side long devices keep their channel charge at the rail and dump it into GN
  when the switch closes, so MN and MP turned on 1.7 times faster and the test-mode
  p-well figure at ff_cold rose from 0.45 to 0.49 V. A 2/1 MOS capacitor stays on GN.
- In 3 of 16 mismatch samples at ff_cold the GS command overtook POFF, so POFF never
  rose and a stage lost up to 142 pC on its series entry. An interlock node (PB) now
  holds GS until POFF has been seen high.

The junction check of every MOS drain and source against its body found forward
bias well past the p-wells' 0.4 V criterion on the landed design (extracted stage,
run ``junction-first``):

- Entering parallel, GN took MP's gate GP down to VN through CON while the domain above
  (VNU) was still coming down, so the drain junction of the gate latch's NMOS (its
  p-well on VNU) conducted: 0.78 V at tt, 0.89 V at ff_cold, worst in stage 3, where
  VNU is OUT. The holding cascode of the POFF path read 0.45 to 0.57 V, because
  between POFF pulses its source and p-well sit at VP while GPB follows VNU below VP
  on a step down.
- While VDD ramps from 0 V, C2 and C3 charge through the drain junctions of MP1 and MP2
  (0.76 to 0.93 V), before VDD reaches the thick-oxide thresholds.
- MS2 and MS3 on a step down, which the plan named first, read 0.26 to 0.28 V in the
  staircase and 0.34 to 0.39 V in the test-mode walk-down with the probe.

The switch cell's new MP turn-on (a PMOS from VP pulling GPB up, in place of a cascode
pulling GP down) met these on the way, on the schematic (run ``edge-explore``):

- With the POFF device's p-well back on its source COFF, that p-well forward-biased
  into GPB after each POFF pulse and turned MP on during the lift: 5 levels and a PRF
  of 0.13 at tt. The p-well is on VN.
- The landed cell already had a race: after POFF ended, the hold device and the POFF
  cascode (gate on VP) pulled GPB towards VP minus a threshold while VNU was still at
  VN, 0.74 V above VNU at tt against a latch trip near 0.9 V. The POFF device's gate is
  now POFF itself.
- Stage 3's gate latch has no supply in series (its VPU is VP3 and its VNU is OUT), so
  GPB3 lagged OUT by 0.40 V on the series-entry lift. A 4 by 4 um MIM from GPB to VNU
  gave 0.28 V on the schematic but 0.42 V on the extracted stage at ff_cold, because
  GPB carries about 13 fF of wiring to fixed nodes. The MIM is 7 by 7 um (0.29 V).
- CON dipped 0.34 V below VN at ff_cold through the new PMOS's gate-drain capacitance
  with a 1/0.5 PMOS and a 0.42/1 hold device. The PMOS is 0.5/0.5 and the hold device
  1/0.5.
- Stronger pull-up and latch pairs cost PRF through the crowbar at parallel entry
  (2.04 and 1.96 against 2.09 at tt on the schematic).
- The start-up junction rose from 0.79 to 0.94 V at a 10 us ramp, because MP's gate can
  no longer be taken below VNU, so MP conducts as a diode until its channel turns on.
  A supply-ramp sweep at tt (run ``ramp-sweep``) gave 0.69 V at 1 ms, 0.58 V at 10 ms
  and 0.48 V at 100 ms.

The redrawn gate driver first failed DRC in its top band (n-well width in both tools,
and the thick-oxide implant rule in Magic), because the generator's own n-well around
the top PMOS row reached below the band's n-well and left a notch narrower than
1.27 um. The band's n-well now covers the device wells. Its first routes were heavier
than needed: NSB ran up a long metal3 line and GN and GS climbed side by side up the
right edge. NSB fell from 6.4 to 4.8 fF and GSB from 3.06 to 2.45 fF when they were
rerouted. Drawn, the driver costs 0.51 pJ an edge at tt against 0.33 pJ on the
schematic, and every dead time is longer, which is the safe direction (run
``driver-layout``).

The first CI run of the changed stage (run ``ci-edge``) lost the start-up bench at
ss_cold and ff_hot: ngspice stopped with "time reversal in Icarus Shim VPI" at the
walk-down's PAR2 edge (13.6 us at ss_cold). The analog solver had rejected a 10 ns step
that crossed a clock edge after the sequencer inside ``d_cosim`` had already been
advanced past it, and Icarus cannot be taken back in time. The new driver's faster
internal edges made such rejections more likely. Returning ``trtol`` to 1 did not help
at ff_hot. The bench's time step is now held to 5 ns, and all six corners run (run
``startup-step``); a run takes about 190 s instead of 155 s.

A trial layout outside CI put 81 of the 82 units of the flying capacitor on
``cap_mim_m3_2``, whose metal4 bottom plate has a third less capacitance to the
substrate than metal3 (runs ``mim2-x`` to ``mim2-model``). The kit's generator for that
unit draws its own metal5 bottom-plate column beside every unit, which with metal5's
1.6 um spacing needs a pitch of about 33.5 um, so nine units across did not fit the
286.7 um stage. The trial drew the units in the script without that column, joined the
bottom plates into one metal4 plane and ran the top plates on metal5 columns. It was
DRC and LVS clean and reached a PRF of 1.81 at tt, but the specification names
``cap_mim_m3_1`` for the flying capacitor, so it was not taken.

Thin substrate tap beside the detectors' thick-oxide device
-----------------------------------------------------------

Each edge detector's substrate tap ran as one strip under the whole detector, 0.09 um
below the thick-oxide marker of Msc_i, the detector's 5 V device. The SKY130
periphery rules want 0.18 um from a thin diffusion or tap to that marker
(diff/tap.23) and 0.185 um from a p-tap to its n-implant (hvntm.6a). Neither tool of
the sign-off saw it: the kit's KLayout deck that it runs does not code either rule,
and Magic's rule between thin and thick diffusion spans only taps and diffusions of
the same type, not a p-tap beside an n-device. The tap now stops 0.2 um short of
the marker on both sides and leaves its one contact under Msc_i out. Its two halves
stay joined by the detector's ground rail on metal1. The extracted stage has the
same devices, and no capacitance moved by more than 17 aF; sign-off DRC and LVS of
the stage still pass (run ``hv-tap``). ``scripts/hv_rules.py`` checks both rules on
the drawn stage in the test command, and it finds the two places on the earlier
layout.
