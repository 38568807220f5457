* ------------------------------------------------------------------------------
* jonosc_start.spice  Known start state of the whole circuit
* ------------------------------------------------------------------------------

* Q high with C1 free and C2 held, so every run starts in the same half
* period instead of from a metastable operating point.
.ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.r)=0 v(xdut.s)=0
.ic v(xdut.xlatch.qi)={vdd} v(xdut.xlatch.qbi)=0
.ic v(xdut.xlatch.d1)=0 v(xdut.xlatch.d2)={vdd} v(xdut.xlatch.d3)=0
.ic v(xdut.q)={vdd} v(xdut.qn)=0
