* ------------------------------------------------------------------------------
* jonosc_start.spice  Known start state of the whole circuit
* ------------------------------------------------------------------------------

* Q high with C1 free and C2 held, so every run starts in the same half
* period instead of from a metastable operating point.
.ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.r)=0 v(xdut.s)=0
.ic v(xdut.xlatch.qi)={vdd} v(xdut.xlatch.qia)={vdd} v(xdut.xlatch.qt)=0
.ic v(xdut.xlatch.qbi)=0 v(xdut.xlatch.qbia)={vdd} v(xdut.xlatch.qbt)=0
.ic v(xdut.xlatch.qa)={vdd} v(xdut.xlatch.qna)={vdd}
.ic v(xdut.q)={vdd} v(xdut.qn)=0
