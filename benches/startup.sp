* jonosc whole-circuit start-up
* ------------------------------------------------------------------------------
* startup.sp  Whole circuit from zero on a 10 us supply ramp
* ------------------------------------------------------------------------------

.include spice/jonosc.spice
.include spice/jonosc_load.spice

* ramp from zero, every node starting at 0 V
Vsupply  supply 0    pwl(0 0 10u {vdd})
Rsupply  supply vdd  10
xdut     vdd 0 out   jonosc
xload    vdd out     jonosc_load

.tran 2n 60u uic
.control
save v(out) v(vdd)
run
meas tran supply_ok when v(vdd)=1.62 rise=1
let supply_ok_us = supply_ok * 1e6
print supply_ok_us
wrdata startup_out.txt v(out)
.endc
.end
