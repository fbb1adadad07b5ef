v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {discharge_switch: stacked ground switch for the output} 240 -250 0 0 0.45 0.45 {}
T {MDU sits in its own p-well with the deep n-well on OUT rather than VP2, because MID is
left near VP2 when VP2 steps down and OUT is never below MID. The kit's p-well diode
stops ngspice, so it is left out and crestmeas checks the p-well bias.} 240 180 0 0 0.25 0.25 {layer=13}
C {devices/iopin.sym} 900 -160 0 0 {name=p1
lab=OUT
sim_pinnumber=1}
C {devices/ipin.sym} 280 60 0 0 {name=p2
lab=DIS
sim_pinnumber=2}
C {devices/ipin.sym} 280 -60 0 0 {name=p3
lab=VP2
sim_pinnumber=3}
C {devices/iopin.sym} 900 140 0 0 {name=p4
lab=VSS
sim_pinnumber=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -60 0 0 {name=Mdu
model=nfet_g5v0d10v5
spiceprefix=X
nf=1
mult=1
W=10
L=0.5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 60 0 0 {name=Mdl
model=nfet_g5v0d10v5
spiceprefix=X
nf=1
mult=1
W=10
L=0.5}
C {sky130_fd_pr/diode.sym} 780 0 0 0 {name=Ddnw
model=model__parasitic__diode_ps2dn
spiceprefix=X
area=80
perim=36}
C {devices/lab_wire.sym} 480 0 0 0 {name=l1
lab=MID}
N 420 -90 420 -160 {lab=OUT}
N 420 -160 780 -160 {lab=OUT}
N 780 -160 900 -160 {lab=OUT}
N 780 -30 780 -160 {lab=OUT}
N 280 -60 380 -60 {lab=VP2}
N 280 60 380 60 {lab=DIS}
N 420 -30 420 0 {lab=MID}
N 420 0 420 30 {lab=MID}
N 420 -60 540 -60 {lab=MID}
N 540 -60 540 0 {lab=MID}
N 420 0 540 0 {lab=MID}
N 420 60 540 60 {lab=VSS}
N 540 60 540 140 {lab=VSS}
N 420 90 420 140 {lab=VSS}
N 420 140 540 140 {lab=VSS}
N 540 140 780 140 {lab=VSS}
N 780 140 900 140 {lab=VSS}
N 780 30 780 140 {lab=VSS}
T {gate on VP2 keeps MID
below 2 VDD at L3} 560 -80 0 0 0.25 0.25 {layer=14}
T {2 x 0.4 kOhm holds
OUT at L0} 560 40 0 0 0.25 0.25 {layer=14}
T {MDU island,
9 x 9 um} 800 -110 0 0 0.25 0.25 {layer=14}
