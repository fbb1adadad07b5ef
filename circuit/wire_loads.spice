* estimated wire loads until the stage is drawn
.subckt wire_loads VN2 VP2 VN3 VP3 OUT VSS
* MIM bottom plate, metal 3 over substrate at 12.4 aF/um2
Cbot2 VN2 VSS 0.93p
Cbot3 VN3 VSS 0.93p

* plate and domain wiring
Cwn2 VN2 VSS 0.2p
Cwp2 VP2 VSS 0.3p
Cwn3 VN3 VSS 0.2p
Cwp3 VP3 VSS 0.3p

* output route to the pad
Cout OUT VSS 0.3p
.ends
