* pulse-current reference for the six shifter sinks
.subckt bias_mirror IBIAS PD VBN VDD VSS
* power-down control
XMpdi_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ; long channel keeps the always-on inverter quiet
XMpdi_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ; long channel keeps the always-on inverter quiet
* reference path
XMsw VBN PDB IBIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ; opens the reference in power-down, thin oxide for overdrive at ss_cold
XMpark IBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; parks the pin at VDD so the bench source carries nothing
XMref VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ; diode, 1:100 to each 50/1 sink gives 10 uA pulses from 100 nA
XMgnd VBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; grounds the sink gates in power-down
.ends
