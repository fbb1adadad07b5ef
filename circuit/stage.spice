* one ladder stage: link, shifter and driver, drawn as one unit
.subckt stage VN VP VNU VPU VCAS SER PAR VBN VDD VSS
Xcell VN VP VNU VPU GS GN POFF VSS switch_cell
Xshift SER PAR VBN VCAS Q QB VP VN VDD VSS level_shifter
Xdrive Q QB GS GN POFF VP VN gate_driver
.ends
