* stacked ground switch for the output
.subckt discharge_switch OUT DIS VP2 VSS
XMdu OUT VP2 MID MID sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ; gate on VP2 keeps MID below 2 VDD at L3
XMdl MID DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ; 2 x 0.4 kOhm holds OUT at L0
* MDU sits in an isolated p-well with its deep n-well on OUT, not VP2. MID charges
* to nearly VP2 at L3 and is left there when VP2 steps down, which would forward-bias
* a deep n-well on VP2, while OUT is never below MID. The kit's p-well diode stops
* ngspice here, so no well diode is instanced: the deep n-well's capacitance is in
* the wire loads and crestmeas checks the p-well bias.
.ends
