Thin-oxide device voltage, attempt 1: MP latch in thick oxide
=============================================================

Our own row ``thin_device_voltage`` holds the largest terminal-pair voltage of any
thin-oxide device during the staircase to its 1.95 V rating. The first cut read 1.27,
set by the MP gate latch: entering parallel, MP's turn-on pull-down takes GP to VN
while the domain above is still on its way down, so a thin PMOS of that latch saw
2.47 V.

Change: every device of MP's gate drive, the latch included, moved to thick oxide
(g5v0d10v5), as the plan has it for devices whose nodes are pulled from the domain
below.

Result: the MP latch left the list. The row read 1.12 at tt and 1.23 at ff_hot
(``signoff run`` of the first transistor cut, run ``ci-final``), now set by the
ground-side edge detectors, whose 8 um delay devices kick their output nodes about
0.5 V past the rail when an input edge arrives.
