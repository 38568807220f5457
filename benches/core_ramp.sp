jonosc_core ramp testbench
* ------------------------------------------------------------------------------
* core_ramp.sp  Drawn core ramp from release to VD
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0

* ------------------------------------------------------------------------------
* Bias stand-in for jonosc_ref
* ------------------------------------------------------------------------------

iref    pb   vss 1u
xbm     bm   pb  vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbc     pb   pc  bm  vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
icasc   pc   vss 0.5u
xbd     pc   pc  vdd vdd sky130_fd_pr__pfet_01v8 L=9 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Q and QN drivers
* ------------------------------------------------------------------------------

* QN holds C1 in reset for 2 us, then both phases swap with 100 ps edges.
vqin    qin  vss pwl(0 {vdd} 2u {vdd} 2.0001u 0)
vqnin   qnin vss pwl(0 0 2u 0 2.0001u {vdd})
xqp     q    qin  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xqn     q    qin  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xqnp    qn   qnin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xqnn    qn   qnin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Core and its loads
* ------------------------------------------------------------------------------

* The latch inputs on R and S are stood in by 5 fF each. Wiring comes from
* the extracted core, so no wire-load estimate is added.
xcore   vdd vss pb pc q qn r s vd vg c1 c2  jonosc_core
cr      r    vss 5f
cs      s    vss 5f

.control
set num_threads=1
save v(supply) v(qn) v(c1) v(vd)
tran 0.2n 3.6u

* ------------------------------------------------------------------------------
* Release and ramp
* ------------------------------------------------------------------------------

* Every measure starts from a value that no result can take, so a failed
* one is caught before it is used.
let vhalf = v(supply)[0] / 2
let trel = -1
meas tran trel when v(qn)=$&vhalf fall=1
if trel < 1.9u
  echo "core_ramp: no release"
  quit 1
end
let vdrel = -1
meas tran vdrel find v(vd) at=$&trel
let tvd = -1
meas tran tvd when v(c1)=$&vdrel rise=1 td=$&trel
if (vdrel <= 0) | (tvd <= trel)
  echo "core_ramp: ramp not measured"
  quit 1
end
let tkick = trel + 50n
let c1min = 1
meas tran c1min min v(c1) from=$&trel to=$&tkick
if c1min > 0.99
  echo "core_ramp: kick not measured"
  quit 1
end
let ramp_ns = (tvd - trel) * 1e9
let vd_mv = vdrel * 1000
let kick_mv = c1min * 1000
echo "ramp_ns = $&ramp_ns"
echo "vd_mv = $&vd_mv"
echo "kick_mv = $&kick_mv"
.endc

.end
