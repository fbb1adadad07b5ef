* pulsed cascode level shifter into one floating domain
.subckt level_shifter SER PAR VBN VCAS Q QB VP VN VDD VSS
* series edge detector
XMsa_n SERB SER VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; input inverter, minimum size
XMsa_p SERB SER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; input inverter, minimum size
XMsb_n SERD1 SERB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ; two 8 um stages give a 40 to 80 ns pulse over the corners
XMsb_p SERD1 SERB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ; wider PMOS evens out rise and fall
XMdly_s1 VSS SERD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; delay load
XMsc_n SERDB SERD1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ; second delay stage, same as the first
XMsc_p SERDB SERD1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ; wider PMOS evens out rise and fall
XMdly_s2 VSS SERDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; delay load
XMsd_n SERBUF SERB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; buffered input to the NAND
XMsd_p SERBUF SERB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; buffered input to the NAND
XMse_n1 SPN SERBUF SNX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NAND of input and delayed inverse, minimum size
XMse_n2 SNX SERDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NAND of input and delayed inverse, minimum size
XMse_p1 SPN SERBUF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; NAND of input and delayed inverse, minimum size
XMse_p2 SPN SERDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; NAND of input and delayed inverse, minimum size
XMsf_n SPULSE SPN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; drives one pulse-switch gate
XMsf_p SPULSE SPN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ; doubled for a fast pulse start
* parallel edge detector
XMpa_n PARB PAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; input inverter, minimum size
XMpa_p PARB PAR VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; input inverter, minimum size
XMpb_n PARD1 PARB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ; two 8 um stages give a 40 to 80 ns pulse over the corners
XMpb_p PARD1 PARB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ; wider PMOS evens out rise and fall
XMdly_p1 VSS PARD1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; delay load
XMpc_n PARDB PARD1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ; second delay stage, same as the first
XMpc_p PARDB PARD1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ; wider PMOS evens out rise and fall
XMdly_p2 VSS PARDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; delay load
XMpd_n PARBUF PARB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; buffered input to the NAND
XMpd_p PARBUF PARB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; buffered input to the NAND
XMpe_n1 PPN PARBUF PNX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NAND of input and delayed inverse, minimum size
XMpe_n2 PNX PARDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NAND of input and delayed inverse, minimum size
XMpe_p1 PPN PARBUF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; NAND of input and delayed inverse, minimum size
XMpe_p2 PPN PARDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; NAND of input and delayed inverse, minimum size
XMpf_n PPULSE PPN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; drives one pulse-switch gate
XMpf_p PPULSE PPN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ; doubled for a fast pulse start
* pulse sinks, switch on the drain side
XMss SSINK VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=1 ; 100x the reference diode
XMsw_s SCAS SPULSE SSINK VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ; drain reaches VCAS-Vt, thick oxide
XMps PSINK VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=1 ; 100x the reference diode
XMsw_p PCAS PPULSE PSINK VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ; drain reaches VCAS-Vt, thick oxide
* cascodes in isolated p-wells inside the stage's deep n-well on VP, which never
* falls below VCAS, so the p-wells stay reverse-biased when VCAS steps down
XMcas_s QB VCAS SCAS SCAS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ; body on source, so drain to body stays under 2 VDD
XMcas_p Q VCAS PCAS PCAS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ; body on source, so drain to body stays under 2 VDD
* The kit's p-well diode stops ngspice on these floating p-wells, so no well
* diode is instanced: the deep n-well's capacitance is in the wire loads and
* crestmeas checks the p-well bias.
* floating weak latch, powers up parallel
XMl_pq Q QB VP VP sky130_fd_pr__pfet_01v8 W=0.42 L=8 ; weaker than a 10 uA pulse at ff_cold
XMl_nq Q QB VN VN sky130_fd_pr__nfet_01v8 W=0.84 L=4 ; stronger side pulls Q low at power-up
XMl_pb QB Q VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=8 ; stronger side pulls QB high at power-up
XMl_nb QB Q VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=4 ; weaker side, so QB powers up high
* node loading and clamps
XMld_q VN Q VN VN sky130_fd_pr__nfet_01v8 W=2.5 L=2 ; more than 4x the cascode source charge
XMld_qb VN QB VN VN sky130_fd_pr__nfet_01v8 W=2.5 L=2 ; more than 4x the cascode source charge
XMcl_q VN VN Q VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; clamps Q one threshold below VN
XMcl_qb VN VN QB VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; clamps QB one threshold below VN
.ends
