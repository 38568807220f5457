* ------------------------------------------------------------------------------
* jonosc_chop_b.spice  Divider start state for chop state B
* ------------------------------------------------------------------------------

* The first three stages at 0 and the last with CH high: chop state B,
* stack 1 on the sense node and stack 2 on the MN1 diode.
* The last stage then keeps its state for the first 7 rising output edges.
* Every clock starts high (OUT follows Q, which jonosc_start.spice sets
* high, and each later clock is the stage before's Q_N), so each slave
* copies its master and both latches of a stage are set.
.ic v(xdut.xchop.x0.a_1108_47#)=0 v(xdut.xchop.x0.a_1283_21#)={vdd}
.ic v(xdut.xchop.x0.a_761_289#)=0 v(xdut.xchop.x0.a_543_47#)={vdd}
.ic v(xdut.xchop.x1.a_1108_47#)=0 v(xdut.xchop.x1.a_1283_21#)={vdd}
.ic v(xdut.xchop.x1.a_761_289#)=0 v(xdut.xchop.x1.a_543_47#)={vdd}
.ic v(xdut.xchop.x2.a_1108_47#)=0 v(xdut.xchop.x2.a_1283_21#)={vdd}
.ic v(xdut.xchop.x2.a_761_289#)=0 v(xdut.xchop.x2.a_543_47#)={vdd}
.ic v(xdut.xchop.x3.a_1108_47#)={vdd} v(xdut.xchop.x3.a_1283_21#)=0
.ic v(xdut.xchop.x3.a_761_289#)={vdd} v(xdut.xchop.x3.a_543_47#)=0
