* jonosc analog supply current
* ------------------------------------------------------------------------------
* idd.sp  Mean supply current over whole periods
* ------------------------------------------------------------------------------

.include spice/jonosc.spice
.include spice/jonosc_start.spice
.include spice/jonosc_load.spice

Vsupply  supply 0    {vdd}
Rsupply  supply vdd  10
xdut     vdd 0 out   jonosc
xload    vdd out     jonosc_load

.tran 1n 8u
.control
save v(out) i(vsupply)
run
let mid = vdd / 2

* periods 3 to 8, taken from a transient because an operating point
* would leave the latch undecided
meas tran edge3 when v(out)=mid rise=3
meas tran edge8 when v(out)=mid rise=8
meas tran current avg i(vsupply) from=edge3 to=edge8
let idd_ua = -current * 1e6
print idd_ua
.endc
.end
