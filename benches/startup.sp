* crest-ladder start-up: VDD ramps over 10 us with every capacitor empty, then three cycles
.include fixture.sp

.param tstep=3.33333u gap=60n hold=1u edge=2n tramp=10u
.param tw1={tramp} tw2={tw1+tstep} tw3={tw2+tstep} tref={tw3+hold+10u} tc0={tref+2u}
.param tstop={tc0+18*tstep+0.5u}

Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vpd pdsrc 0 0

* reset walk-down once VDD is up, DIS, a second refresh of every link at the
* end of the start-up interval, then the staircase as in the sequencer
Vser3 ser3src 0 pwl(0 0 {tc0} 0 {tc0+edge} {vdd} {tc0+5*tstep-gap} {vdd} {tc0+5*tstep-gap+edge} 0 {tc0+6*tstep} 0) r={tc0}
Vser2 ser2src 0 pwl(0 0 {tc0+tstep} 0 {tc0+tstep+edge} {vdd} {tc0+4*tstep-gap} {vdd} {tc0+4*tstep-gap+edge} 0 {tc0+6*tstep+tstep} 0) r={tc0+tstep}
Vser1 ser1src 0 pwl(0 0 {tc0+2*tstep} 0 {tc0+2*tstep+edge} {vdd} {tc0+3*tstep-gap} {vdd} {tc0+3*tstep-gap+edge} 0 {tc0+6*tstep+2*tstep} 0) r={tc0+2*tstep}
Vpar1 par1src 0 pwl(0 0 {tw1} 0 {tw1+edge} {vdd} {tref-1u} {vdd} {tref-1u+edge} 0 {tref} 0 {tref+edge} {vdd} {tc0+2*tstep-gap} {vdd} {tc0+2*tstep-gap+edge} 0 {tc0+3*tstep} 0 {tc0+3*tstep+edge} {vdd} {tc0+6*tstep+2*tstep-gap} {vdd}) r={tc0+2*tstep-gap}
Vpar2 par2src 0 pwl(0 0 {tw2} 0 {tw2+edge} {vdd} {tref-1u} {vdd} {tref-1u+edge} 0 {tref+0.3u} 0 {tref+0.3u+edge} {vdd} {tc0+tstep-gap} {vdd} {tc0+tstep-gap+edge} 0 {tc0+4*tstep} 0 {tc0+4*tstep+edge} {vdd} {tc0+6*tstep+tstep-gap} {vdd}) r={tc0+tstep-gap}
Vpar3 par3src 0 pwl(0 0 {tw3} 0 {tw3+edge} {vdd} {tref-1u} {vdd} {tref-1u+edge} 0 {tref+0.6u} 0 {tref+0.6u+edge} {vdd} {tc0-gap} {vdd} {tc0-gap+edge} 0 {tc0+5*tstep} 0 {tc0+5*tstep+edge} {vdd} {tc0+6*tstep-gap} {vdd}) r={tc0-gap}
Vdis dissrc 0 pwl(0 0 {tw3+hold} 0 {tw3+hold+edge} {vdd} {tc0-gap} {vdd} {tc0-gap+edge} 0 {tc0+5*tstep+hold} 0 {tc0+5*tstep+hold+edge} {vdd} {tc0+6*tstep-gap} {vdd}) r={tc0-gap}

.tran 1n {tstop} 0 10n
.control
run
write startup.raw
.endc
.end
