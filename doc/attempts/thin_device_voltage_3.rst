Thin-oxide device voltage, attempt 3: delays whose long devices never switch
============================================================================

The third attempt changed the circuits rather than sizes.

Change: each edge detector of the level shifter times its pulse with a
current-starved delay. A short switch discharges the delay node through a
thick-oxide source on VBN, whose gate never moves. In the floating gate driver, each
long device whose gate used to swing became an always-on long device (gate on the
opposite rail) on the output node, behind a short switch on the rail side. The set
path of the floating latch changed at the same time (receiver nodes and set PMOS).

Result: no delay node sets the figure any more, but the row is still missed. Over the
thirteen corners of run ``sweep2`` it reads 1.00 to 1.20, worst at ff_cold, where the
series node of the POFF NOR puts 2.35 V across ``xmpo_p2``. Behind it the receiver
nodes, the latch nodes and the NAND stack nodes sit 0.1 to 0.45 V past their rails.

Analysis: at the fast corners VDD is 1.95 V, the rating itself, so the row allows no
excursion past a rail at all. A floating domain moves by VDD within about a hundred
nanoseconds on every step, and its nodes follow through drivers of finite strength,
so some node always lags its rail, and every series stack node that floats while
both of its devices are off is kicked by their channel charge until a junction
clamps it. Removing one such node moves the worst case to the next. The row is
therefore marked out of reach, and stays printed with its best figure.
