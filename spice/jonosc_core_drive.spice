* ------------------------------------------------------------------------------
* jonosc_core_drive.spice  Bias stand-in and phase drivers of the core benches
* ------------------------------------------------------------------------------

* The reference is a separate cell, so a 1 uA source feeds one mirror unit.
* QN holds C1 in reset for 2 us, then both phases swap with 100 ps edges at
* the level of the VDD pin, so the drive follows a stepped supply.
.subckt jonosc_core_drive VDD VSS PB PC Q QN

* bias stand-in
iref    PB   VSS 1u
xbm     bm   PB  VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc     PB   PC  bm  VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
icasc   PC   VSS 0.5u
xbd     PC   PC  VDD VDD sky130_fd_pr__pfet_01v8 L=9 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* phase drivers
vstep   step VSS pwl(0 0 2u 0 2.0001u 1)
bqin    qin  VSS v = v(VDD, VSS) * (1 - v(step, VSS))
bqnin   qnin VSS v = v(VDD, VSS) * v(step, VSS)
xqp     Q    qin  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xqn     Q    qin  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xqnp    QN   qnin VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xqnn    QN   qnin VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends jonosc_core_drive
