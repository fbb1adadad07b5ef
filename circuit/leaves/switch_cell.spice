* series-parallel link with its flying capacitor
.subckt switch_cell VN VP VNU VPU GS GN POFF VSS
* flying capacitor, bottom plate on VN
XCfly VP VN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=82 m=82 ; 82 units of 1.82 pF, 149 pF
* link switches
XMs VNU GS VP VP sky130_fd_pr__pfet_g5v0d10v5 W=30 L=0.5 ; 0.65 kOhm at ss_hot, keeps its share of a step-down drop under 0.4 V
XMn VNU GN VN VN sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 ; weaker than MP so C above refills fast
XMp VP GP VPU VPU sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ; in the VPU deep n-well, 1.2 kOhm at ss_hot
* MP gate latch, supplied by the domain above, thick oxide because both its
* nodes are pulled from the domain below
XMua_p GP GPB VPU VPU sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ; thick oxide, GP is pulled to VN while VPU is still high
XMua_n GP GPB VNU VNU sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ; holds GP at VNU while MP is on
XMub_p GPB GP VPU VPU sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ; weak so the off pulse wins
XMub_n GPB GP VNU VNU sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ; holds GPB at VNU while MP is off
* MP on, held by GN through a cascode on VP
XMcon GP VP CON CON sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ; GP reaches VP+VDD, cascode keeps CON below VP
XMswon CON GN VN VN sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ; beats MUA_P about 2:1
XMholdon CON GN VP VP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ; holds CON at VP in series, or a lift pumps it past VP
* MP off, pulsed from this domain before MS turns on
XMcoff GPB VP COFF COFF sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ; GPB reaches VP+VDD, cascode keeps COFF below VP
XMswoff COFF POFF VN VN sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ; beats the weak MUB_P
XMholdoff COFF POFF VP VP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ; holds COFF at VP between pulses
* The domain's p-wells sit in a deep n-well on VP, and the MP latch and MP in one on
* VPU, kept out from under the capacitor. The kit's p-well diode stops ngspice in
* this cell, so no well diode is instanced: the deep n-wells' capacitance is in the
* wire loads and crestmeas checks every p-well's bias.
.ends
