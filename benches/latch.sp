* crest-ladder latch set margin: one stage set series and back, 20 fF of wiring on Q and QB

.param edge=2n tser=1u tpar=2u gap=60n tstop=3u
.param cwire=20f

Vvdd vdd 0 {vdd}

* reference as in the ladder benches, every phase through 1 kOhm
Rbias vdd ibias 11Meg
Vpd pd 0 0
Xbias ibias pd vbn vdd 0 bias_mirror

Vser sersrc 0 pwl(0 0 {tser} 0 {tser+edge} {vdd} {tpar-gap} {vdd} {tpar-gap+edge} 0)
Vpar parsrc 0 pwl(0 0 0.2u 0 {0.2u+edge} {vdd} {tser-gap} {vdd} {tser-gap+edge} 0 {tpar} 0 {tpar+edge} {vdd})
Rser sersrc ser 1k
Rpar parsrc par 1k

* stage 3 as it sits at L0: domain on the supply, MP idle, OUT as its upper node
Xcell 0 vdd out vdd gs gn poff 0 switch_cell
Xshift ser par vbn vdd q qb vdd 0 vdd 0 level_shifter
Xdrive q qb gs gn poff vdd 0 gate_driver
Rload out load 1k
Cload load 0 5p

* wiring the drawn stage will add to the latch nodes
Cwq q 0 {cwire}
Cwqb qb 0 {cwire}

.ic v(vbn)=0.7 v(q)=0 v(qb)={vdd} v(xcell.gp)=0 v(xcell.gpb)={vdd}

.save v(vdd) v(q) v(qb) v(out) v(xshift.spulse) v(xshift.ppulse)
.tran 0.2n {tstop} 0 2n uic
.control
run
write latch.raw
.endc
.end
