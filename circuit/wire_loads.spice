* estimated wire loads on what is not drawn yet
* The stage's bottom plates, deep n-wells and plate and domain wiring come from
* its extraction. The discharge switch's deep n-well is its ps2dn diode.
.subckt wire_loads VN2 VP2 VN3 VP3 OUT VSS
* output route to the pad
Cout OUT VSS 0.3p
.ends
