* start parked at L0 with every latch parallel. The operating point of the
* floating latches is ambiguous, so runs start from these values (uic).
.ic v(xdut.vbn)=0.7
.ic v(xdut.vn2)=0
.ic v(xdut.vp2)={vdd}
.ic v(xdut.vn3)=0
.ic v(xdut.vp3)={vdd}
.ic v(xdut.xstage1.q)=0
.ic v(xdut.xstage1.qb)={vdd}
.ic v(xdut.xstage1.xcell.gp)=0
.ic v(xdut.xstage1.xcell.gpb)={vdd}
.ic v(xdut.xstage2.q)=0
.ic v(xdut.xstage2.qb)={vdd}
.ic v(xdut.xstage2.xcell.gp)=0
.ic v(xdut.xstage2.xcell.gpb)={vdd}
.ic v(xdut.xstage3.q)=0
.ic v(xdut.xstage3.qb)={vdd}
.ic v(xdut.xstage3.xcell.gp)=0
.ic v(xdut.xstage3.xcell.gpb)={vdd}
