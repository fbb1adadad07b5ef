* ngspice 45 deck for the raw-file reader tests, run by the test itself
.subckt inner a b
R1 a mid 1k
C1 mid b 1p
.ends
.subckt outer in
Xinner in n2 inner
R2 n2 0 1k
.ends
Vvdd vdd 0 DC 1.8
Rload vdd 0 1k
Vser ser_src 0 PULSE(0 1.8 2n 1n 1n 5n 20n)
Rser ser_src ser1 1k
Xdut ser1 outer
.control
tran 1n 20n
write ngspice45_binary.raw
set filetype=ascii
write ngspice45_ascii.raw
.endc
.end
