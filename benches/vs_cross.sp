jonosc supply phase decision level
* ------------------------------------------------------------------------------
* vs_cross.sp  VC2 against VS at the S decision, supply mode
* ------------------------------------------------------------------------------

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
Vvselin  vselin  0    {vdd}
xcontrol counter 0 senin vselin sen vsel  jonosc_control
xload    counter out  jonosc_load

* The stop time only bounds a stalled run, which ends at the sixth rising
* output edge.
.tran 1n 12u
.csparam mid = {vdd / 2}

.control
set num_threads=1
save v(out) v(xdut.c2) v(xdut.vsx) v(xdut.tap) v(xdut.xlatch.si)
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
let decision = -1
meas tran decision when v(xdut.xlatch.si)=$&mid rise=1 td=$&edge3
if (edge3 <= 0) | (decision <= edge3)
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
let vc2_minus_vs_mv = (vc2_decision - vsx_decision) * 1000
let buffer_error_mv = (vsx_decision - tap_decision) * 1000
echo "buffer_error_mv = $&buffer_error_mv"
echo "vc2_minus_vs_mv = $&vc2_minus_vs_mv"
.endc
.end
