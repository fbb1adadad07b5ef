Thin-oxide device voltage, attempt 2: short devices in the edge detectors
=========================================================================

After attempt 1 the row read 1.23 at ff_hot, set by the ground-side edge detectors.
When an input edge arrives, the channel charge of the 8 um delay device that was on
couples into its output node and kicks it about 0.5 V past the rail.

Change: the device of each delay stage that turns off at the edge was made short
(0.5 um), so it carries little channel charge.

Result: the kick went away, but the short device also shortened the shifter pulse,
and at ff_cold and ff_hot the stage-3 latch no longer flipped (no step at all in the
staircase). The change was reverted and the row stayed at 1.23.
