* estimated wire loads until the stage is drawn
.subckt wire_loads VN2 VP2 VN3 VP3 OUT VSS
* MIM bottom plate, metal 3 over substrate at 12.4 aF/um2
Cbot2 VN2 VSS 0.93p
Cbot3 VN3 VSS 0.93p

* deep n-well to substrate at the kit's zero-bias 77 aF/um2 and 0.82 fF/um: domain
* well (1200 um2) and cascode island (100 um2) on VP, MP latch island (140 um2) on
* VPU, and MDU's island (80 um2) on OUT
Cdnw2 VP2 VSS 0.30p
Cdnw3 VP3 VSS 0.35p
Cdnw_out OUT VSS 0.035p

* plate and domain wiring
Cwn2 VN2 VSS 0.2p
Cwp2 VP2 VSS 0.3p
Cwn3 VN3 VSS 0.2p
Cwp3 VP3 VSS 0.3p

* output route to the pad
Cout OUT VSS 0.3p
.ends
