jonosc_core block testbench
* ------------------------------------------------------------------------------
* core.sp  Core ramp released from reset, threshold and headroom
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

* The reference is a separate cell, so a 1 uA source feeds one mirror unit here.
iref    pb   vss 1u
xbm     bm   pb  vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xbc     pb   pc  bm  vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
icasc   pc   vss 0.5u
xbd     pc   pc  vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Q and QN drivers
* ------------------------------------------------------------------------------

* QN is held high for 2 us, then both phases swap with 100 ps edges.
vqin    qin  vss pwl(0 {vdd} 2u {vdd} 2.0001u 0)
vqnin   qnin vss pwl(0 0 2u 0 2.0001u {vdd})
xqp     q    qin  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xqn     q    qin  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xqnp    qn   qnin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xqnn    qn   qnin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Core and latch input loads
* ------------------------------------------------------------------------------

xcore   vdd vss pb pc q qn r s vd vg c1 c2 jonosc_core
xloadr  vss r vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xloads  vss s vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Charging current and capacitor replicas
* ------------------------------------------------------------------------------

* Two charging units into a held node give ICH, and a voltage ramp on two
* capacitor units gives C at this corner.
xrm1    rm1  pb  vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrm2    rm2  pb  vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrc1    rout pc  rm1 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrc2    rout pc  rm2 vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vich    rout vss 0.35
xct1    ctop vss sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5 MF=1 m=1
xct2    ctop vss sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5 MF=1 m=1
vcap    ctop vss pwl(0 0 1u 1)

.control
set num_threads=1
save v(c1) v(c2) v(r) v(s) v(q) v(qn) v(vd) v(vg) v(vdd) v(pb) v(pc) v(xcore.sense1) i(vich) i(vcap)
tran 0.2n 3.6u
let vhalf = v(vdd)[0] / 2

meas tran trel when v(qn)=vhalf fall=1
meas tran vc1rel find v(c1) at=trel
meas tran vdrel find v(vd) at=trel
meas tran vgrel find v(vg) at=trel
meas tran vddrel find v(vdd) at=trel
meas tran vsense find v(xcore.sense1) at=trel
meas tran vpc find v(pc) at=trel
meas tran ich find i(vich) at=trel
meas tran icap avg i(vcap) from=0.2u to=0.9u
meas tran tvd when v(c1)=vdrel rise=1 td=trel
meas tran tsw1 when v(r)=1.0 rise=1 td=trel

if (trel > 1.9e-6) & (tvd > trel) & (tsw1 > tvd)
  let vc1_release_mv = vc1rel * 1000
  let ramp_ns        = (tvd - trel) * 1e9
  let cap_pf         = -icap / 1e6 * 1e12
  let ich_ua         = -ich * 1e6
  let ceff_ratio     = ich_ua * 1e-6 * (tvd - trel) / vdrel / (cap_pf * 1e-12)
  let tsw_ns         = (tsw1 - tvd) * 1e9
  let half_ns        = (tsw1 - trel) * 1e9
  let vd_mv          = vdrel * 1000
  let vg_mv          = vgrel * 1000
  let headroom_mv    = (vddrel - vgrel) * 1000
  let cascode_vsd_mv = (vsense - vgrel) * 1000
  let mirror_vsd_mv  = (vddrel - vsense) * 1000
  let pc_mv          = vpc * 1000
  echo "vc1_release_mv = $&vc1_release_mv"
  echo "ramp_ns = $&ramp_ns"
  echo "ich_ua = $&ich_ua"
  echo "cap_pf = $&cap_pf"
  echo "ceff_ratio = $&ceff_ratio"
  echo "tsw_ns = $&tsw_ns"
  echo "half_ns = $&half_ns"
  echo "vd_mv = $&vd_mv"
  echo "vg_mv = $&vg_mv"
  echo "headroom_mv = $&headroom_mv"
  echo "cascode_vsd_mv = $&cascode_vsd_mv"
  echo "mirror_vsd_mv = $&mirror_vsd_mv"
  echo "pc_mv = $&pc_mv"
else
  echo "core_bench_failed = 1"
end
.endc

.end
