jonosc whole-circuit oscillation
* ------------------------------------------------------------------------------
* osc.sp  Whole-circuit period and decision checks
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
Vsenin   senin   0    0
Vvselin  vselin  0    0
xcontrol counter 0 senin vselin sen vsel  jonosc_control
xload    counter out  jonosc_load

* The stop time only bounds a stalled run. The run itself ends at the ninth
* rising output edge, which takes 14 us at the longest legal period.
.tran 1n 16u
.csparam mid = {vdd / 2}

.control
set num_threads=1
save v(supply) v(out) v(xdut.q) v(xdut.c1) v(xdut.vd) v(xdut.xlatch.ri) v(xdut.xlatch.si)
save v(vdd) v(xdut.xcore.sense1) v(xdut.xcore.sense2)
let failures = 0
let tstop = 16u

* ------------------------------------------------------------------------------
* Run to the ninth rising output edge
* ------------------------------------------------------------------------------

* Breakpoints on alternate output levels, so each pair of stops is one edge
stop when v(out) < $&mid
run
let rises = 0
let tnow = vecmax(time)
while (rises < 9) & (tnow < tstop * 0.9999)
  delete all
  stop when v(out) > $&mid
  resume
  let tnow = vecmax(time)
  if tnow < tstop * 0.9999
    let rises = rises + 1
    if rises < 9
      delete all
      stop when v(out) < $&mid
      resume
      let tnow = vecmax(time)
    end
  end
end
delete all
if rises < 9
  echo "osc: the run stalled after $&rises rising output edges"
  quit 1
end

* ------------------------------------------------------------------------------
* Mean period over periods 3 to 8
* ------------------------------------------------------------------------------

let edge3 = -1
let edge9 = -1
meas tran edge3 when v(out)=$&mid rise=3
meas tran edge9 when v(out)=$&mid rise=9
if (edge3 <= 0) | (edge9 <= edge3)
  echo "osc: fewer than nine rising output edges"
  quit 1
end
let period = (edge9 - edge3) / 6
let period_us = period * 1e6
echo "period_us = $&period_us"

* ------------------------------------------------------------------------------
* Q transitions against latch input pulses, periods 3 to 8
* ------------------------------------------------------------------------------

* An R or S pulse is the latch's own decision node (ri or si) rising
* through mid-rail. The input stage's xr and xs swing only part of the
* rail, and the NOR can flip before they reach mid-rail at a fast crossing.
* Every pulse must be followed by exactly one Q transition before the next
* pulse.
let qv = v(xdut.q)
let rv = v(xdut.xlatch.ri)
let sv = v(xdut.xlatch.si)
let tv = time
let n = length(tv)
let pulses = 0
let q_edges = 0
let since_pulse = -1
let bad_pulses = 0
let last_q = -1
let shortest = 1e30
let i = 1
while i < n
  if (tv[i] > edge3) & (tv[i] <= edge9)
    if ((rv[i] > mid) & (rv[i-1] <= mid)) | ((sv[i] > mid) & (sv[i-1] <= mid))
      if (since_pulse >= 0) & (since_pulse <> 1)
        let bad_pulses = bad_pulses + 1
      end
      let pulses = pulses + 1
      let since_pulse = 0
    end
    if (qv[i] - mid) * (qv[i-1] - mid) < 0
      let crossing = tv[i-1] + (mid - qv[i-1]) / (qv[i] - qv[i-1]) * (tv[i] - tv[i-1])
      if last_q > 0
        let width = (crossing - last_q) / period
        if width < shortest
          let shortest = width
        end
      end
      let last_q = crossing
      let q_edges = q_edges + 1
      if since_pulse >= 0
        let since_pulse = since_pulse + 1
      end
    end
  end
  let i = i + 1
end
if (pulses < 12) | (q_edges < 11) | (shortest > 1e29)
  echo "osc: too few pulses or Q transitions in periods 3 to 8"
  quit 1
end
if since_pulse <> 1
  let bad_pulses = bad_pulses + 1
end
let q_per_pulse = q_edges / pulses
echo "latch_pulses = $&pulses"
echo "q_transitions = $&q_edges"
echo "q_per_pulse = $&q_per_pulse"
echo "q_pulse_share = $&shortest"
if bad_pulses > 0
  echo "osc: $&bad_pulses pulses without exactly one Q transition"
  let failures = failures + 1
end
if shortest < 0.4
  echo "osc: a Q pulse is shorter than 40 % of the period"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Decision level
* ------------------------------------------------------------------------------

* VC1 - VD at the first R decision after period 3 starts
let decision = -1
meas tran decision when v(xdut.xlatch.ri)=$&mid rise=1 td=$&edge3
if decision <= edge3
  echo "osc: no R decision after period 3"
  quit 1
end
let vc1_decision = 1e30
let vd_decision = 1e30
meas tran vc1_decision find v(xdut.c1) at=$&decision
meas tran vd_decision find v(xdut.vd) at=$&decision
if (vc1_decision > 1e29) | (vd_decision > 1e29)
  echo "osc: VC1 or VD not measured at the decision"
  quit 1
end
let vc1_minus_vd_mv = (vc1_decision - vd_decision) * 1000

* Sense mirror headroom, the smaller VSD of its two units at the decision
let vdd_decision = -1
let sense1_decision = 1e30
let sense2_decision = 1e30
meas tran vdd_decision find v(vdd) at=$&decision
meas tran sense1_decision find v(xdut.xcore.sense1) at=$&decision
meas tran sense2_decision find v(xdut.xcore.sense2) at=$&decision
if (vdd_decision <= 0) | (sense1_decision > 1e29) | (sense2_decision > 1e29)
  echo "osc: sense mirror drains not measured at the decision"
  quit 1
end
let sense_vsd_mv = (vdd_decision - max(sense1_decision, sense2_decision)) * 1000
echo "sense_vsd_mv = $&sense_vsd_mv"
echo "vc1_minus_vd_mv = $&vc1_minus_vd_mv"
if vc1_minus_vd_mv <= 0
  echo "osc: R decided before VC1 reached VD"
  let failures = failures + 1
end

if failures > 0
  echo "osc: $&failures checks failed"
  quit 1
end
.endc
.end
