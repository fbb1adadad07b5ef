* crest-ladder staircase: code 3, 50 kHz, three cycles into 5 pF + 1 kOhm
.include fixture.sp
.include warm_start.sp

.param tstep=3.33333u gap=60n hold=1u edge=2n tc0=3u
.param tstop={tc0+18*tstep+0.5u}

Vvdd vdd 0 {vdd}
Vpd pdsrc 0 0

* phases in sequencer order, 1 kOhm source impedance
Vser3 ser3src 0 pwl(0 0 {tc0} 0 {tc0+edge} {vdd} {tc0+5*tstep-gap} {vdd} {tc0+5*tstep-gap+edge} 0 {tc0+6*tstep} 0) r={tc0}
Vser2 ser2src 0 pwl(0 0 {tc0+tstep} 0 {tc0+tstep+edge} {vdd} {tc0+4*tstep-gap} {vdd} {tc0+4*tstep-gap+edge} 0 {tc0+6*tstep+tstep} 0) r={tc0+tstep}
Vser1 ser1src 0 pwl(0 0 {tc0+2*tstep} 0 {tc0+2*tstep+edge} {vdd} {tc0+3*tstep-gap} {vdd} {tc0+3*tstep-gap+edge} 0 {tc0+6*tstep+2*tstep} 0) r={tc0+2*tstep}
Vpar1 par1src 0 pwl(0 0 0.2u 0 {0.2u+edge} {vdd} {tc0+2*tstep-gap} {vdd} {tc0+2*tstep-gap+edge} 0 {tc0+3*tstep} 0 {tc0+3*tstep+edge} {vdd} {tc0+6*tstep+2*tstep-gap} {vdd}) r={tc0+2*tstep-gap}
Vpar2 par2src 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd} {tc0+tstep-gap} {vdd} {tc0+tstep-gap+edge} 0 {tc0+4*tstep} 0 {tc0+4*tstep+edge} {vdd} {tc0+6*tstep+tstep-gap} {vdd}) r={tc0+tstep-gap}
Vpar3 par3src 0 pwl(0 0 0.8u 0 {0.8u+edge} {vdd} {tc0-gap} {vdd} {tc0-gap+edge} 0 {tc0+5*tstep} 0 {tc0+5*tstep+edge} {vdd} {tc0+6*tstep-gap} {vdd}) r={tc0-gap}
Vdis dissrc 0 pwl(0 0 1.8u 0 {1.8u+edge} {vdd} {tc0-gap} {vdd} {tc0-gap+edge} 0 {tc0+5*tstep+hold} 0 {tc0+5*tstep+hold+edge} {vdd} {tc0+6*tstep-gap} {vdd}) r={tc0-gap}

.tran 1n {tstop} 0 10n
.control
run
write staircase.raw
* run time for the record, in the run's log
rusage time trantime
.endc
.end
