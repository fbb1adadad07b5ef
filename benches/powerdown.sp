* crest-ladder power-down: park at L0, repeat PAR3, raise PD, average the idle current
.include fixture.sp
.include warm_start.sp

.param edge=2n tpd=4u tstop=44u

Vvdd vdd 0 {vdd}

* parked at L0 with every link parallel and OUT held low
Vser1 ser1src 0 0
Vser2 ser2src 0 0
Vser3 ser3src 0 0
Vpar1 par1src 0 pwl(0 0 0.2u 0 {0.2u+edge} {vdd})
Vpar2 par2src 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd})
Vpar3 par3src 0 pwl(0 0 0.8u 0 {0.8u+edge} {vdd} 3u {vdd} {3u+edge} 0 3.2u 0 {3.2u+edge} {vdd})
Vdis dissrc 0 pwl(0 0 1.8u 0 {1.8u+edge} {vdd})
Vpdin pdsrc 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd})

.save v(vdd) v(pd) i(vvdd)
.tran 1n {tstop} 0 20n
.control
run
write powerdown.raw
.endc
.end
