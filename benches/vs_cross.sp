jonosc supply phase decision level
* ------------------------------------------------------------------------------
* vs_cross.sp  VC2 against VS at the S decision, supply mode
* ------------------------------------------------------------------------------

* vsel low runs conversion A of the supply mode, where G4 follows VG
.param vsel = 1

.include spice/jonosc.spice
.include spice/jonosc_start.spice
.include spice/jonosc_chop_a.spice
.include spice/jonosc_load.spice
.include spice/jonosc_control.spice

Vsupply  supply  0    {vdd}
Rsupply  supply  vdd  10
Vcounter counter 0    {vdd}
xdut     vdd 0 out sen vsel  jonosc
Vsenin   senin   0    {vdd}
Vvselin  vselin  0    {vsel * vdd}
Vvselp   pvsel   0    {vsel}
xcontrol counter 0 senin vselin sen vsel  jonosc_control
xload    counter out  jonosc_load

* The stop time only bounds a stalled run, which ends at the sixth rising
* output edge.
.tran 1n 12u
.csparam mid = {vdd / 2}

.control
set num_threads=1
save v(out) v(xdut.c2) v(xdut.vsx) v(xdut.tap) v(xdut.xlatch.si) v(pvsel)
save v(xdut.g4) v(xdut.vg) v(xdut.vgs)
let tstop = 12u

* ------------------------------------------------------------------------------
* Run to the sixth rising output edge
* ------------------------------------------------------------------------------

stop when v(out) < $&mid
run
let rises = 0
let tnow = vecmax(time)
while (rises < 6) & (tnow < tstop * 0.9999)
  delete all
  stop when v(out) > $&mid
  resume
  let tnow = vecmax(time)
  if tnow < tstop * 0.9999
    let rises = rises + 1
    if rises < 6
      delete all
      stop when v(out) < $&mid
      resume
      let tnow = vecmax(time)
    end
  end
end
delete all
if rises < 6
  echo "vs_cross: the run stalled after $&rises rising output edges"
  quit 1
end

* ------------------------------------------------------------------------------
* Decision level
* ------------------------------------------------------------------------------

* VC2 - VSX at the first S decision after the third rising edge, with the
* decision taken where the latch's own node si rises through mid-rail, as
* the osc bench takes R's
let edge3 = -1
meas tran edge3 when v(out)=$&mid rise=3
let fall3 = -1
meas tran fall3 when v(out)=$&mid fall=1 td=$&edge3
let decision = -1
meas tran decision when v(xdut.xlatch.si)=$&mid rise=1 td=$&edge3
if (edge3 <= 0) | (fall3 <= edge3) | (decision <= fall3)
  echo "vs_cross: no S decision after period 3"
  quit 1
end
let vc2_decision = 1e30
let vsx_decision = 1e30
let tap_decision = 1e30
meas tran vc2_decision find v(xdut.c2) at=$&decision
meas tran vsx_decision find v(xdut.vsx) at=$&decision
meas tran tap_decision find v(xdut.tap) at=$&decision
if (vc2_decision > 1e29) | (vsx_decision > 1e29) | (tap_decision > 1e29)
  echo "vs_cross: VC2, VSX or the tap not measured at the decision"
  quit 1
end
let buffer_error_mv = (vsx_decision - tap_decision) * 1000
echo "buffer_error_mv = $&buffer_error_mv"
if v(pvsel)[0] > 0.5
  let vc2_minus_vs_mv = (vc2_decision - vsx_decision) * 1000
  echo "vc2_minus_vs_mv = $&vc2_minus_vs_mv"
end

* ------------------------------------------------------------------------------
* M4's gate against the gate it follows
* ------------------------------------------------------------------------------

* From C2's release (10 mV above its reset level) to the S decision. The
* latch's edge at the fall of OUT kicks VG by up to 80 mV within 2 ns, before
* C2 leaves reset, and the selector's RC lags it, so the gap from the fall of
* OUT is printed apart as g4_edge_gap_mv.
let release = -1
meas tran release when v(xdut.c2)=0.01 rise=1 td=$&fall3
if (release <= fall3) | (release >= decision)
  echo "vs_cross: C2 not released between the fall of OUT and the decision"
  quit 1
end
if v(pvsel)[0] > 0.5
  let g4_gap = abs(v(xdut.g4) - v(xdut.vgs))
else
  let g4_gap = abs(v(xdut.g4) - v(xdut.vg))
end
let g4_ramp = -1
let g4_edge = -1
meas tran g4_ramp max g4_gap from=$&release to=$&decision
meas tran g4_edge max g4_gap from=$&fall3 to=$&decision
if (g4_ramp < 0) | (g4_edge < 0)
  echo "vs_cross: G4 gap not measured"
  quit 1
end
let g4_gap_mv = g4_ramp * 1000
let g4_edge_gap_mv = g4_edge * 1000
echo "g4_gap_mv = $&g4_gap_mv"
echo "g4_edge_gap_mv = $&g4_edge_gap_mv"
.endc
.end
