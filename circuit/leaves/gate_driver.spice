* break-before-make driver for one link, supplied by its own cell
.subckt gate_driver Q QB GS GN POFF VP VN
* state buffer
XMb1_n SB Q VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=1 ; light load on the weak latch
XMb1_p SB Q VP VP sky130_fd_pr__pfet_01v8 W=0.42 L=1 ; light load on the weak latch
XMb2_n S SB VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; minimum width, 0.5 um long for leakage
XMb2_p S SB VP VP sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; minimum width, 0.5 um long for leakage
* dead-time delay
XMd1_n SD1 S VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=8 ; two 8 um stages into 77 fF give 40 to 90 ns of dead time
XMd1_p SD1 S VP VP sky130_fd_pr__pfet_01v8 W=1 L=8 ; wider PMOS evens out the rising and falling delay
XMdly1 VN SD1 VN VN sky130_fd_pr__nfet_01v8 W=3 L=3 ; delay load
XMd2_n SD SD1 VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=8 ; second delay stage, same as the first
XMd2_p SD SD1 VP VP sky130_fd_pr__pfet_01v8 W=1 L=8 ; wider PMOS evens out the rising and falling delay
XMdly2 VN SD VN VN sky130_fd_pr__nfet_01v8 W=3 L=3 ; delay load
* MS gate: on only when S and SD are both high
XMns_n1 NS S NSX VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NAND of S and SD, minimum size
XMns_n2 NSX SD VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NAND of S and SD, minimum size
XMns_p1 NS S VP VP sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; NAND of S and SD, minimum size
XMns_p2 NS SD VP VP sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; NAND of S and SD, minimum size
XMgs1_n NSB NS VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; drives only the final stage
XMgs1_p NSB NS VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ; twice the NMOS for a centred threshold
XMgs2_n GS NSB VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=10 ; slow MS turn-on limits the step current
XMgs_slow VN GS VN VN sky130_fd_pr__nfet_01v8 W=2 L=2 ; with the MS gate, a 13 to 23 ns fall over the corners
XMgs2_p GS NSB VP VP sky130_fd_pr__pfet_01v8 W=2 L=0.5 ; fast MS turn-off
* MN and MP gate: on only when S and SD are both low
XMnn_p1 NNX S VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ; NOR of S and SD, series PMOS doubled
XMnn_p2 NN SD NNX VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ; NOR of S and SD, series PMOS doubled
XMnn_n1 NN S VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NOR of S and SD, minimum size
XMnn_n2 NN SD VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NOR of S and SD, minimum size
XMgn1_n NNB NN VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; drives only the final stage
XMgn1_p NNB NN VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ; twice the NMOS for a centred threshold
XMgn2_n GN NNB VN VN sky130_fd_pr__nfet_01v8 W=1 L=0.5 ; fast MN turn-off
XMgn2_p GN NNB VP VP sky130_fd_pr__pfet_01v8 W=0.5 L=10 ; slow MN and MP turn-on limits the step-down current
XMgn_slow VN GN VN VN sky130_fd_pr__nfet_01v8 W=2 L=2 ; with the MN gate, a 44 to 72 ns rise over the corners
* MP turn-off pulse at the start of the dead time
XMpo_p1 POX SB VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ; NOR of SB and SD, series PMOS doubled
XMpo_p2 POFF SD POX VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ; NOR of SB and SD, series PMOS doubled
XMpo_n1 POFF SB VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NOR of SB and SD, drives two thick-oxide gates
XMpo_n2 POFF SD VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NOR of SB and SD, drives two thick-oxide gates
.ends
