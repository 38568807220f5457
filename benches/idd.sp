jonosc analog supply current
* ------------------------------------------------------------------------------
* idd.sp  Mean supply current over whole periods
* ------------------------------------------------------------------------------

.include spice/jonosc.spice
.include spice/jonosc_start.spice
.include spice/jonosc_chop_a.spice
.include spice/jonosc_load.spice
.include spice/jonosc_control.spice

* sen high adds the supply path, in conversions of the supply mode
.param sen = 0

Vsupply  supply  0    {vdd}
Rsupply  supply  vdd  10
Vcounter counter 0    {vdd}
xdut     vdd 0 out sen vsel  jonosc
Vsenin   senin   0    {sen * vdd}
Vvselin  vselin  0    0
xcontrol counter 0 senin vselin sen vsel  jonosc_control
xload    counter out  jonosc_load

* The stop time only bounds a stalled run, which ends at the eighth rising
* output edge.
.tran 1n 14u
.csparam mid = {vdd / 2}

.control
set num_threads=1
save v(out) i(vsupply)
let tstop = 14u

* ------------------------------------------------------------------------------
* Run to the eighth rising output edge
* ------------------------------------------------------------------------------

stop when v(out) < $&mid
run
let rises = 0
let tnow = vecmax(time)
while (rises < 8) & (tnow < tstop * 0.9999)
  delete all
  stop when v(out) > $&mid
  resume
  let tnow = vecmax(time)
  if tnow < tstop * 0.9999
    let rises = rises + 1
    if rises < 8
      delete all
      stop when v(out) < $&mid
      resume
      let tnow = vecmax(time)
    end
  end
end
delete all
if rises < 8
  echo "idd: the run stalled after $&rises rising output edges"
  quit 1
end

* ------------------------------------------------------------------------------
* Current over periods 3 to 7
* ------------------------------------------------------------------------------

* Taken from a transient, since an operating point can leave the latch
* undecided and miss the switching charge.
let edge3 = -1
let edge8 = -1
meas tran edge3 when v(out)=$&mid rise=3
meas tran edge8 when v(out)=$&mid rise=8
if (edge3 <= 0) | (edge8 <= edge3)
  echo "idd: fewer than eight rising output edges"
  quit 1
end
let current = 1
meas tran current avg i(vsupply) from=$&edge3 to=$&edge8
if current >= 0
  echo "idd: supply current not measured"
  quit 1
end
let idd_ua = -current * 1e6
let period_us = (edge8 - edge3) / 5 * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_period_us = $&period_us"
.endc
.end
