jonosc_core block testbench
* ------------------------------------------------------------------------------
* core.sp  Core ramp released from reset, threshold and headroom
* ------------------------------------------------------------------------------

.include spice/jonosc.spice
.include spice/jonosc_core_drive.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

* vsup is stepped over 1.62, 1.80 and 1.98 V in the control block. ncorner
* keeps the corner's own supply as a vector.
.param vsup = {vdd}
vsupply supply 0 {vsup}
rsupply supply vdd 10
vground vss 0 0
vcorner ncorner 0 {vdd}
rcorner ncorner 0 1meg

* ------------------------------------------------------------------------------
* Bias stand-in and phase drivers
* ------------------------------------------------------------------------------

xdrive       vdd vss pb pc q qn                    jonosc_core_drive

* ------------------------------------------------------------------------------
* Core and its loads
* ------------------------------------------------------------------------------

* R and S drive a latch as in the top level, so the ramp carries the real
* input gates. The load latch's own outputs are left free.
* G4 is tied to VG and M2S is held off, as outside the supply phase.
xcore        vdd vss pb pc q qn r s vd vg c1 c2 vg vss vss  jonosc_core
xlatch       vdd vss pb pc r s qload qnload                 jonosc_latch
xlatch_wires q qn vss                                       jonosc_latch_wires

* ------------------------------------------------------------------------------
* Capacitor replica
* ------------------------------------------------------------------------------

* A voltage ramp on two capacitor units gives C at this corner.
xct1    ctop vss sky130_fd_pr__cap_mim_m3_1 W=13.75 L=13.75 MF=1 m=1
xct2    ctop vss sky130_fd_pr__cap_mim_m3_1 W=13.75 L=13.75 MF=1 m=1
vcap    ctop vss pwl(0 0 1u 1)

.control
set num_threads=1
set supplies = ( 1.62 1.80 1.98 )
set tags = ( v1p62 v1p80 v1p98 )
let failures = 0
let index = 1
while index <= 3
  set supply = $supplies[$&index]
  set tag = $tags[$&index]
  alterparam vsup = $supply
  reset

  * reset clears the save list, so it is given again for each run
  save v(supply) v(ncorner) v(c1) v(r) v(qn) v(vd) v(vg) v(vdd) v(pc) i(vcap)
  save v(xcore.sense1) v(xcore.charge1) v(xcore.charge1_1) v(xlatch.xr)
  * The steering device is read by name, so run this bench with --schematic
  * once the core is extracted, since extraction renumbers the devices.
  save @m.xcore.xms1.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 0.2n 3.6u
  let vhalf = v(supply)[0] / 2
  let own_gap = abs(v(ncorner)[0] - v(supply)[0])

  * ----------------------------------------------------------------------------
  * Release and ramp
  * ----------------------------------------------------------------------------

  * Every measure starts from a value that no real result can take, so a
  * failed one is caught before it is used.
  let trel = -1
  meas tran trel when v(qn)=$&vhalf fall=1
  if trel < 1.9u
    echo "core: no release at $supply V"
    let failures = failures + 1
    let index = index + 1
    continue
  end
  let trest = trel - 1n
  let vc1rel = 1e30
  let vdrel = -1
  let vgrel = -1
  let vddrel = -1
  let vsense = -1
  let vpc = -1
  meas tran vc1rel find v(c1) at=$&trest
  meas tran vdrel find v(vd) at=$&trel
  meas tran vgrel find v(vg) at=$&trel
  meas tran vddrel find v(vdd) at=$&trel
  meas tran vsense find v(xcore.sense1) at=$&trel
  meas tran vpc find v(pc) at=$&trel
  let tvd = -1
  meas tran tvd when v(c1)=$&vdrel rise=1 td=$&trel
  if (vc1rel > 1e29) | (vdrel <= 0) | (tvd <= trel)
    echo "core: ramp not measured at $supply V"
    let failures = failures + 1
    let index = index + 1
    continue
  end
  let vc1min = 1e30
  meas tran vc1min min v(c1) from=$&trel to=$&tvd
  if vc1min > 1e29
    echo "core: release step not measured at $supply V"
    let failures = failures + 1
    let index = index + 1
    continue
  end
  let vc1_release_mv = vc1rel * 1000
  let vc1_step_mv = vc1min * 1000
  echo "vc1_release_{$tag}_mv = $&vc1_release_mv"
  echo "vc1_step_{$tag}_mv = $&vc1_step_mv"

  * ----------------------------------------------------------------------------
  * Corner figures, from the run at the corner's own supply
  * ----------------------------------------------------------------------------

  if own_gap < 1e-3
    * The steering device's drain feeds R, so its current during the ramp
    * is the charging current. A PMOS id reads positive out of the drain.
    let steer_id = @m.xcore.xms1.msky130_fd_pr__pfet_01v8_lvt[id]
    let ich = -1
    let icap = 1
    let tdecide = -1
    meas tran ich avg steer_id from=$&trel to=$&tvd
    meas tran icap avg i(vcap) from=0.2u to=0.9u
    meas tran tdecide when v(xlatch.xr)=$&vhalf fall=1 td=$&tvd
    if (ich <= 0) | (icap >= 0) | (tdecide <= tvd)
      echo "core: charging current, capacitor or decision not measured"
      let failures = failures + 1
    else
      let vsw = -1
      let vcharge = -1
      let vcharge1 = -1
      meas tran vsw find v(r) at=$&tdecide
      meas tran vcharge find v(xcore.charge1) at=$&tdecide
      meas tran vcharge1 find v(xcore.charge1_1) at=$&tdecide
      if (vsw <= 0) | (vcharge <= 0) | (vcharge1 <= 0)
        echo "core: decision voltages not measured"
        let failures = failures + 1
      else
        let cap = -icap / 1e6
        let ich_ua          = ich * 1e6
        let cap_pf          = cap * 1e12
        let ramp_ns         = (tvd - trel) * 1e9
        let ceff_ratio      = ich * (tvd - trel) / (vdrel * cap)
        let tsw_ns          = (tdecide - tvd) * 1e9
        let half_ns         = (tdecide - trel) * 1e9
        let vd_mv           = vdrel * 1000
        let vg_mv           = vgrel * 1000
        let vsw_mv          = vsw * 1000
        let headroom_mv     = (vddrel - vgrel) * 1000
        let cascode_vsd_mv  = (vsense - vgrel) * 1000
        let mirror_vsd_mv   = (vddrel - vsense) * 1000
        let charge_vsd_mv   = (vcharge1 - vcharge) * 1000
        let steer_vsd_mv    = (vcharge - vsw) * 1000
        let pc_mv           = vpc * 1000
        echo "ich_ua = $&ich_ua"
        echo "cap_pf = $&cap_pf"
        echo "ramp_ns = $&ramp_ns"
        echo "ceff_ratio = $&ceff_ratio"
        echo "tsw_ns = $&tsw_ns"
        echo "half_ns = $&half_ns"
        echo "vd_mv = $&vd_mv"
        echo "vg_mv = $&vg_mv"
        echo "vsw_mv = $&vsw_mv"
        echo "headroom_mv = $&headroom_mv"
        echo "cascode_vsd_mv = $&cascode_vsd_mv"
        echo "mirror_vsd_mv = $&mirror_vsd_mv"
        echo "charge_vsd_mv = $&charge_vsd_mv"
        echo "steer_vsd_mv = $&steer_vsd_mv"
        echo "pc_mv = $&pc_mv"
      end
    end
  end
  let index = index + 1
end

if failures > 0
  echo "core: $&failures measurements failed"
  quit 1
end
.endc

.end
