* ------------------------------------------------------------------------------
* jonosc_chop_a.spice  Divider start state for chop state A
* ------------------------------------------------------------------------------

* The first three stages at 0 and the last with CH low: chop state A,
* stack 1 on the MN1 diode and stack 2 on the sense node.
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
.ic v(xdut.xchop.x3.a_1108_47#)=0 v(xdut.xchop.x3.a_1283_21#)={vdd}
.ic v(xdut.xchop.x3.a_761_289#)=0 v(xdut.xchop.x3.a_543_47#)={vdd}
