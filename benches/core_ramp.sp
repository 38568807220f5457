jonosc_core ramp testbench
* ------------------------------------------------------------------------------
* core_ramp.sp  Drawn core ramp from release to VD
* ------------------------------------------------------------------------------

.include spice/jonosc_core_drive.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply supply 0 {vdd}
rsupply supply vdd 10
vground vss 0 0

* ------------------------------------------------------------------------------
* Bias stand-in and phase drivers
* ------------------------------------------------------------------------------

xdrive  vdd vss pb pc q qn  jonosc_core_drive

* ------------------------------------------------------------------------------
* Core and its loads
* ------------------------------------------------------------------------------

* The latch inputs on R and S are stood in by 5 fF each. Wiring comes from
* the extracted core, so no wire-load estimate is added.
* G4 is tied to VG and M2S is held off, as outside the supply phase.
xcore   vdd vss pb pc q qn r s vd vg c1 c2 vg vss vss  jonosc_core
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
