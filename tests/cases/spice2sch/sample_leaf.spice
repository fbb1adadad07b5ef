* inverter pair, flying capacitor and well diodes for the spice2sch round trip
.subckt sample_leaf IN OUT VP VN VCAS VDD VHV VSS
* core inverter
XMn1 net1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; minimum pull-down
XMp1 net1 IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=3 m=2 ; three fingers, two copies
* high-voltage output stage
* thick-oxide pair, 5 V gate
XMn2 OUT net1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ; explicit junctions,
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the template computes them
XMp2 OUT net1 VHV VHV sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 mult=4 m=4 ; four copies for drive
* passives
XC1 VP VN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=82 m=82 ; 149 pF flying capacitor
XD1 VSS VCAS sky130_fd_pr__model__parasitic__diode_pw2dn area=25 perim=20 ; p-well to deep n-well
XD2 VSS VCAS sky130_fd_pr__model__parasitic__diode_ps2dn area=64 perim=32 ; substrate to deep n-well
XD3 VSS VHV sky130_fd_pr__model__parasitic__diode_ps2nw area=30 perim=22 ; not in the combined ngspice models, round trip only
.ends
