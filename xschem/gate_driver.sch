v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_driver} 1950 1360 0 0 0.6 0.6 {}
T {break-before-make driver for one link} 1950 1410 0 0 0.35 0.35 {}
T {state buffer} 150 -70 0 0 0.4 0.4 {layer=4}
T {dead-time delay} 550 -70 0 0 0.4 0.4 {layer=4}
T {each delay node is driven through always-on long devices, whose gates never move} 550 -36 0 0 0.25 0.25 {layer=10}
T {MS gate, on only when S and SD are both high} 1340 -70 0 0 0.4 0.4 {layer=4}
T {MN and MP gate, on only when S and SD are both low} 60 830 0 0 0.4 0.4 {layer=4}
T {MP turn-off pulse at the start of the dead time} 1270 830 0 0 0.4 0.4 {layer=4}

C {devices/ipin.sym} 90 300 0 0 {name=p1 lab=Q sim_pinnumber=1}
C {devices/ipin.sym} 90 380 0 0 {name=p2 lab=QB sim_pinnumber=2}
T {not used here} 30 395 0 0 0.2 0.2 {layer=10}
C {devices/opin.sym} 2430 300 0 0 {name=p3 lab=GS sim_pinnumber=3}
C {devices/opin.sym} 1200 1200 0 0 {name=p4 lab=GN sim_pinnumber=4}
C {devices/opin.sym} 1790 1200 0 0 {name=p5 lab=POFF sim_pinnumber=5}
C {devices/iopin.sym} 40 -80 0 1 {name=p6 lab=VP sim_pinnumber=6}
C {devices/iopin.sym} 40 620 0 1 {name=p7 lab=VN sim_pinnumber=7}

N 40 -80 40 0 {lab=VP}
N 40 0 2190 0 {lab=VP}
N 40 620 2390 620 {lab=VN}

C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=Mb1_p model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=1}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=Mb1_n model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=1}
N 90 300 150 300 {lab=Q}
N 150 120 150 300 {lab=Q}
N 150 300 150 480 {lab=Q}
N 150 120 180 120 {lab=Q}
N 150 480 180 480 {lab=Q}
N 220 90 220 0 {lab=VP}
N 220 150 220 300 {lab=SB}
N 220 300 220 450 {lab=SB}
N 220 510 220 620 {lab=VN}
N 220 120 320 120 {lab=VP}
N 320 120 320 0 {lab=VP}
N 220 480 320 480 {lab=VN}
N 320 480 320 620 {lab=VN}
N 220 300 350 300 {lab=SB}
T {light load
on the weak
latch} 228 10 0 0 0.25 0.25 {layer=10}
T {light load
on the weak
latch} 228 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=Mb2_p model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=Mb2_n model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_wire.sym} 350 300 0 0 {name=l1 lab=SB}
N 350 120 350 300 {lab=SB}
N 350 300 350 480 {lab=SB}
N 350 120 380 120 {lab=SB}
N 350 480 380 480 {lab=SB}
N 420 90 420 0 {lab=VP}
N 420 150 420 300 {lab=S}
N 420 300 420 450 {lab=S}
N 420 510 420 620 {lab=VN}
N 420 120 520 120 {lab=VP}
N 520 120 520 0 {lab=VP}
N 420 480 520 480 {lab=VN}
N 520 480 520 620 {lab=VN}
N 420 300 540 300 {lab=S}
T {minimum
width, 0.5
um long for
leakage} 428 10 0 0 0.25 0.25 {layer=10}
T {minimum
width, 0.5
um long for
leakage} 428 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=Md1_p model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=Md1_rp model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=1 L=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=Md1_rn model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=8}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=Md1_n model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_wire.sym} 540 300 0 0 {name=l2 lab=S}
N 540 120 540 300 {lab=S}
N 540 300 540 480 {lab=S}
N 540 120 580 120 {lab=S}
N 540 480 580 480 {lab=S}
C {devices/lab_pin.sym} 580 240 0 0 {name=l22 lab=VN}
C {devices/lab_pin.sym} 580 360 0 0 {name=l23 lab=VP}
N 620 90 620 0 {lab=VP}
C {devices/lab_wire.sym} 620 180 0 0 {name=l24 lab=D1P}
N 620 150 620 180 {lab=D1P}
N 620 180 620 210 {lab=D1P}
N 620 270 620 300 {lab=SD1}
N 620 300 620 330 {lab=SD1}
C {devices/lab_wire.sym} 620 420 0 0 {name=l25 lab=D1N}
N 620 390 620 420 {lab=D1N}
N 620 420 620 450 {lab=D1N}
N 620 510 620 620 {lab=VN}
N 620 120 720 120 {lab=VP}
N 720 120 720 0 {lab=VP}
N 620 240 720 240 {lab=VP}
N 720 240 720 120 {lab=VP}
N 620 360 720 360 {lab=VN}
N 720 360 720 480 {lab=VN}
N 620 480 720 480 {lab=VN}
N 720 480 720 620 {lab=VN}
N 620 300 750 300 {lab=SD1}
T {short switch
on the rail
side} 628 10 0 0 0.25 0.25 {layer=10}
T {always on,
wider PMOS
evens out
rise and fall} 628 152 0 0 0.25 0.25 {layer=10}
T {always on,
sets the
falling
delay} 628 392 0 0 0.25 0.25 {layer=10}
T {short switch
on the rail
side} 628 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=Mdly1 model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=3 L=3}
N 750 300 750 480 {lab=SD1}
N 750 480 780 480 {lab=SD1}
N 750 300 940 300 {lab=SD1}
N 820 450 820 430 {lab=VN}
N 820 430 920 430 {lab=VN}
N 920 430 920 480 {lab=VN}
N 820 480 920 480 {lab=VN}
N 920 480 920 620 {lab=VN}
N 820 510 820 620 {lab=VN}
T {delay load} 828 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=Md2_p model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=Md2_rp model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=1 L=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=Md2_rn model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=8}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=Md2_n model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_wire.sym} 940 300 0 0 {name=l3 lab=SD1}
N 940 120 940 300 {lab=SD1}
N 940 300 940 480 {lab=SD1}
N 940 120 980 120 {lab=SD1}
N 940 480 980 480 {lab=SD1}
C {devices/lab_pin.sym} 980 240 0 0 {name=l26 lab=VN}
C {devices/lab_pin.sym} 980 360 0 0 {name=l27 lab=VP}
N 1020 90 1020 0 {lab=VP}
C {devices/lab_wire.sym} 1020 180 0 0 {name=l28 lab=D2P}
N 1020 150 1020 180 {lab=D2P}
N 1020 180 1020 210 {lab=D2P}
N 1020 270 1020 300 {lab=SD}
N 1020 300 1020 330 {lab=SD}
C {devices/lab_wire.sym} 1020 420 0 0 {name=l29 lab=D2N}
N 1020 390 1020 420 {lab=D2N}
N 1020 420 1020 450 {lab=D2N}
N 1020 510 1020 620 {lab=VN}
N 1020 120 1120 120 {lab=VP}
N 1120 120 1120 0 {lab=VP}
N 1020 240 1120 240 {lab=VP}
N 1120 240 1120 120 {lab=VP}
N 1020 360 1120 360 {lab=VN}
N 1120 360 1120 480 {lab=VN}
N 1020 480 1120 480 {lab=VN}
N 1120 480 1120 620 {lab=VN}
N 1020 300 1150 300 {lab=SD}
T {short switch
on the rail
side} 1028 10 0 0 0.25 0.25 {layer=10}
T {always on,
wider PMOS
evens out
rise and fall} 1028 152 0 0 0.25 0.25 {layer=10}
T {always on,
sets the
falling
delay} 1028 392 0 0 0.25 0.25 {layer=10}
T {short switch
on the rail
side} 1028 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=Mdly2 model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=3 L=3}
C {devices/lab_wire.sym} 1150 300 0 0 {name=l4 lab=SD}
N 1150 300 1150 480 {lab=SD}
N 1150 480 1180 480 {lab=SD}
N 1150 300 1350 300 {lab=SD}
N 1220 450 1220 430 {lab=VN}
N 1220 430 1320 430 {lab=VN}
N 1320 430 1320 480 {lab=VN}
N 1220 480 1320 480 {lab=VN}
N 1320 480 1320 620 {lab=VN}
N 1220 510 1220 620 {lab=VN}
T {delay load} 1228 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 1430 120 0 0 {name=Mns_p1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 1430 360 0 0 {name=Mns_n1 model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 1430 480 0 0 {name=Mns_n2 model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {sky130_fd_pr/pfet_01v8.sym} 1670 120 0 0 {name=Mns_p2 model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l5 lab=S}
N 1340 200 1380 200 {lab=S}
N 1380 120 1380 200 {lab=S}
N 1380 200 1380 360 {lab=S}
N 1380 120 1410 120 {lab=S}
N 1380 360 1410 360 {lab=S}
N 1350 300 1350 480 {lab=SD}
N 1350 480 1410 480 {lab=SD}
C {devices/lab_pin.sym} 1610 120 0 0 {name=l6 lab=SD}
N 1610 120 1650 120 {lab=SD}
N 1450 90 1450 0 {lab=VP}
N 1450 150 1450 300 {lab=NS}
N 1450 330 1450 300 {lab=NS}
C {devices/lab_wire.sym} 1450 420 0 0 {name=l7 lab=NSX}
N 1450 390 1450 420 {lab=NSX}
N 1450 420 1450 450 {lab=NSX}
N 1450 510 1450 620 {lab=VN}
N 1450 120 1550 120 {lab=VP}
N 1550 120 1550 0 {lab=VP}
N 1450 360 1550 360 {lab=VN}
N 1550 360 1550 480 {lab=VN}
N 1450 480 1550 480 {lab=VN}
N 1550 480 1550 620 {lab=VN}
N 1690 90 1690 0 {lab=VP}
N 1690 150 1690 300 {lab=NS}
N 1690 120 1790 120 {lab=VP}
N 1790 120 1790 0 {lab=VP}
N 1450 300 1690 300 {lab=NS}
N 1690 300 1820 300 {lab=NS}
T {minimum
size} 1458 10 0 0 0.25 0.25 {layer=10}
T {minimum
size} 1698 10 0 0 0.25 0.25 {layer=10}
T {minimum
size} 1458 396 0 0 0.25 0.25 {layer=10}
T {minimum
size} 1458 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 1870 120 0 0 {name=Mgs1_p model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.84 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 1870 480 0 0 {name=Mgs1_n model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_wire.sym} 1820 300 0 0 {name=l8 lab=NS}
N 1820 120 1820 300 {lab=NS}
N 1820 300 1820 480 {lab=NS}
N 1820 120 1850 120 {lab=NS}
N 1820 480 1850 480 {lab=NS}
N 1890 90 1890 0 {lab=VP}
N 1890 150 1890 300 {lab=NSB}
N 1890 300 1890 450 {lab=NSB}
N 1890 510 1890 620 {lab=VN}
N 1890 120 1990 120 {lab=VP}
N 1990 120 1990 0 {lab=VP}
N 1890 480 1990 480 {lab=VN}
N 1990 480 1990 620 {lab=VN}
N 1890 300 2010 300 {lab=NSB}
T {twice the
NMOS for a
centred
threshold} 1898 10 0 0 0.25 0.25 {layer=10}
T {drives only
the final
stage} 1898 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 2070 120 0 0 {name=Mgs2_p model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=2 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 2070 340 0 0 {name=Mgs2_r model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=10}
C {sky130_fd_pr/nfet_01v8.sym} 2070 480 0 0 {name=Mgs2_n model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_wire.sym} 2010 300 0 0 {name=l9 lab=NSB}
N 2010 120 2010 300 {lab=NSB}
N 2010 300 2010 480 {lab=NSB}
N 2010 120 2050 120 {lab=NSB}
N 2010 480 2050 480 {lab=NSB}
C {devices/lab_pin.sym} 2050 340 0 0 {name=l30 lab=VP}
N 2090 90 2090 0 {lab=VP}
N 2090 150 2090 300 {lab=GS}
N 2090 300 2090 310 {lab=GS}
C {devices/lab_wire.sym} 2090 410 0 0 {name=l31 lab=GSN}
N 2090 370 2090 410 {lab=GSN}
N 2090 410 2090 450 {lab=GSN}
N 2090 510 2090 620 {lab=VN}
N 2090 120 2190 120 {lab=VP}
N 2190 120 2190 0 {lab=VP}
N 2090 340 2190 340 {lab=VN}
N 2190 340 2190 480 {lab=VN}
N 2090 480 2190 480 {lab=VN}
N 2190 480 2190 620 {lab=VN}
N 2090 300 2220 300 {lab=GS}
T {fast MS
turn-off} 2098 10 0 0 0.25 0.25 {layer=10}
T {always on,
slow MS
turn-on
limits the
step current} 2098 372 0 0 0.25 0.25 {layer=10}
T {short switch
on the rail
side} 2098 516 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/nfet_01v8.sym} 2270 480 0 0 {name=Mgs_slow model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=2 L=2}
N 2220 300 2220 480 {lab=GS}
N 2220 480 2250 480 {lab=GS}
N 2220 300 2430 300 {lab=GS}
N 2290 450 2290 430 {lab=VN}
N 2290 430 2390 430 {lab=VN}
N 2390 430 2390 480 {lab=VN}
N 2290 480 2390 480 {lab=VN}
N 2390 480 2390 620 {lab=VN}
N 2290 510 2290 620 {lab=VN}
T {with the
MS gate,
sets the slow
MS turn-on} 2298 516 0 0 0.25 0.25 {layer=10}

C {devices/lab_pin.sym} 40 900 0 0 {name=l10 lab=VP}
C {devices/lab_pin.sym} 40 1520 0 0 {name=l11 lab=VN}
N 40 900 1510 900 {lab=VP}
N 40 1520 1750 1520 {lab=VN}

C {sky130_fd_pr/pfet_01v8.sym} 200 1020 0 0 {name=Mnn_p1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.84 L=0.5}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=Mnn_p2 model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.84 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 200 1380 0 0 {name=Mnn_n2 model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 440 1380 0 0 {name=Mnn_n1 model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_pin.sym} 110 1020 0 0 {name=l12 lab=S}
N 110 1020 180 1020 {lab=S}
C {devices/lab_pin.sym} 110 1260 0 0 {name=l13 lab=SD}
N 110 1260 150 1260 {lab=SD}
N 150 1140 150 1260 {lab=SD}
N 150 1260 150 1380 {lab=SD}
N 150 1140 180 1140 {lab=SD}
N 150 1380 180 1380 {lab=SD}
C {devices/lab_pin.sym} 380 1380 0 0 {name=l14 lab=S}
N 380 1380 420 1380 {lab=S}
N 220 990 220 900 {lab=VP}
C {devices/lab_wire.sym} 220 1080 0 0 {name=l15 lab=NNX}
N 220 1050 220 1080 {lab=NNX}
N 220 1080 220 1110 {lab=NNX}
N 220 1170 220 1200 {lab=NN}
N 220 1350 220 1200 {lab=NN}
N 220 1410 220 1520 {lab=VN}
N 220 1020 320 1020 {lab=VP}
N 320 1020 320 900 {lab=VP}
N 220 1140 320 1140 {lab=VP}
N 320 1140 320 1020 {lab=VP}
N 220 1380 320 1380 {lab=VN}
N 320 1380 320 1520 {lab=VN}
N 460 1350 460 1200 {lab=NN}
N 460 1410 460 1520 {lab=VN}
N 460 1380 560 1380 {lab=VN}
N 560 1380 560 1520 {lab=VN}
N 220 1200 460 1200 {lab=NN}
N 460 1200 590 1200 {lab=NN}
T {series PMOS
doubled} 228 910 0 0 0.25 0.25 {layer=10}
T {series PMOS
doubled} 228 1060 0 0 0.25 0.25 {layer=10}
T {minimum
size} 228 1416 0 0 0.25 0.25 {layer=10}
T {minimum
size} 468 1416 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 640 1020 0 0 {name=Mgn1_p model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.84 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 640 1380 0 0 {name=Mgn1_n model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_wire.sym} 590 1200 0 0 {name=l16 lab=NN}
N 590 1020 590 1200 {lab=NN}
N 590 1200 590 1380 {lab=NN}
N 590 1020 620 1020 {lab=NN}
N 590 1380 620 1380 {lab=NN}
N 660 990 660 900 {lab=VP}
N 660 1050 660 1200 {lab=NNB}
N 660 1200 660 1350 {lab=NNB}
N 660 1410 660 1520 {lab=VN}
N 660 1020 760 1020 {lab=VP}
N 760 1020 760 900 {lab=VP}
N 660 1380 760 1380 {lab=VN}
N 760 1380 760 1520 {lab=VN}
N 660 1200 780 1200 {lab=NNB}
T {twice the
NMOS for a
centred
threshold} 668 910 0 0 0.25 0.25 {layer=10}
T {drives only
the final
stage} 668 1416 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 840 990 0 0 {name=Mgn2_p model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.5 L=0.5}
C {sky130_fd_pr/pfet_01v8.sym} 840 1160 0 0 {name=Mgn2_r model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=10}
C {sky130_fd_pr/nfet_01v8.sym} 840 1380 0 0 {name=Mgn2_n model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=1 L=0.5}
C {devices/lab_wire.sym} 780 1200 0 0 {name=l17 lab=NNB}
N 780 990 780 1200 {lab=NNB}
N 780 1200 780 1380 {lab=NNB}
N 780 990 820 990 {lab=NNB}
N 780 1380 820 1380 {lab=NNB}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l32 lab=VN}
N 860 960 860 900 {lab=VP}
C {devices/lab_wire.sym} 860 1075 0 0 {name=l33 lab=GNP}
N 860 1020 860 1075 {lab=GNP}
N 860 1075 860 1130 {lab=GNP}
N 860 1190 860 1200 {lab=GN}
N 860 1200 860 1350 {lab=GN}
N 860 1410 860 1520 {lab=VN}
N 860 990 960 990 {lab=VP}
N 960 990 960 900 {lab=VP}
N 860 1160 960 1160 {lab=VP}
N 960 1160 960 990 {lab=VP}
N 860 1380 960 1380 {lab=VN}
N 960 1380 960 1520 {lab=VN}
N 860 1200 990 1200 {lab=GN}
T {short switch
on the rail
side} 868 906 0 0 0.25 0.25 {layer=10}
T {always on,
slow MN and
MP turn-on
limits the
step-down
current} 868 1022 0 0 0.25 0.25 {layer=10}
T {fast MN
turn-off} 868 1416 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/nfet_01v8.sym} 1040 1380 0 0 {name=Mgn_slow model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=4 L=2}
N 990 1200 990 1380 {lab=GN}
N 990 1380 1020 1380 {lab=GN}
N 990 1200 1200 1200 {lab=GN}
N 1060 1350 1060 1330 {lab=VN}
N 1060 1330 1160 1330 {lab=VN}
N 1160 1330 1160 1380 {lab=VN}
N 1060 1380 1160 1380 {lab=VN}
N 1160 1380 1160 1520 {lab=VN}
N 1060 1410 1060 1520 {lab=VN}
T {with the
MN gate,
sets the slow
MN and MP
turn-on} 1068 1416 0 0 0.25 0.25 {layer=10}

C {sky130_fd_pr/pfet_01v8.sym} 1390 1020 0 0 {name=Mpo_p1 model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.84 L=0.5}
C {sky130_fd_pr/pfet_01v8.sym} 1390 1140 0 0 {name=Mpo_p2 model=pfet_01v8 spiceprefix=X nf=1 mult=1 W=0.84 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 1390 1380 0 0 {name=Mpo_n2 model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {sky130_fd_pr/nfet_01v8.sym} 1630 1380 0 0 {name=Mpo_n1 model=nfet_01v8 spiceprefix=X nf=1 mult=1 W=0.42 L=0.5}
C {devices/lab_pin.sym} 1300 1020 0 0 {name=l18 lab=SB}
N 1300 1020 1370 1020 {lab=SB}
C {devices/lab_pin.sym} 1300 1260 0 0 {name=l19 lab=SD}
N 1300 1260 1340 1260 {lab=SD}
N 1340 1140 1340 1260 {lab=SD}
N 1340 1260 1340 1380 {lab=SD}
N 1340 1140 1370 1140 {lab=SD}
N 1340 1380 1370 1380 {lab=SD}
C {devices/lab_pin.sym} 1570 1380 0 0 {name=l20 lab=SB}
N 1570 1380 1610 1380 {lab=SB}
N 1410 990 1410 900 {lab=VP}
C {devices/lab_wire.sym} 1410 1080 0 0 {name=l21 lab=POX}
N 1410 1050 1410 1080 {lab=POX}
N 1410 1080 1410 1110 {lab=POX}
N 1410 1170 1410 1200 {lab=POFF}
N 1410 1350 1410 1200 {lab=POFF}
N 1410 1410 1410 1520 {lab=VN}
N 1410 1020 1510 1020 {lab=VP}
N 1510 1020 1510 900 {lab=VP}
N 1410 1140 1510 1140 {lab=VP}
N 1510 1140 1510 1020 {lab=VP}
N 1410 1380 1510 1380 {lab=VN}
N 1510 1380 1510 1520 {lab=VN}
N 1650 1350 1650 1200 {lab=POFF}
N 1650 1410 1650 1520 {lab=VN}
N 1650 1380 1750 1380 {lab=VN}
N 1750 1380 1750 1520 {lab=VN}
N 1410 1200 1650 1200 {lab=POFF}
N 1650 1200 1790 1200 {lab=POFF}
T {series PMOS
doubled} 1418 910 0 0 0.25 0.25 {layer=10}
T {series PMOS
doubled} 1418 1060 0 0 0.25 0.25 {layer=10}
T {drives two
thick-oxide
gates} 1418 1416 0 0 0.25 0.25 {layer=10}
T {drives two
thick-oxide
gates} 1658 1416 0 0 0.25 0.25 {layer=10}
