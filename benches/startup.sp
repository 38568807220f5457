jonosc whole-circuit start-up
* ------------------------------------------------------------------------------
* startup.sp  Whole circuit from zero on a 10 us supply ramp
* ------------------------------------------------------------------------------

.include spice/jonosc.spice
.include spice/jonosc_load.spice
.include spice/jonosc_control.spice

* Every node starts at 0 V, the latch included, and both supplies ramp
* together as they would on one rail.
Vsupply  supply  0    pwl(0 0 10u {vdd})
Rsupply  supply  vdd  10
Vcounter counter 0    pwl(0 0 10u {vdd})
xdut     vdd 0 out sen vsel  jonosc
Vsenin   senin   0    0
Vvselin  vselin  0    0
xcontrol counter 0 senin vselin sen vsel  jonosc_control
xload    counter out  jonosc_load

* VDD reaches 1.62 V on the ramp itself, or at its end where the corner's
* supply is 1.62 V, since the node settles 10 ohm below the source.
.csparam supply_ok = {10u * min(1.62, vdd) / vdd}

* The run ends 5 us past the last settling that the limit allows (VDD at
* 1.62 V near 10 us, then 20 us), five periods at ss_cold, so the final
* period comes from settled periods and a slower start still reads as a
* miss. KLU is used as in the period decks, where it ran 10 to 15 % faster
* than the sparse solver.
.option klu
.tran 2n 35u uic

.control
set num_threads=1
save v(out) v(vdd)
run
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let supply_ok_us = supply_ok * 1e6
echo "supply_ok_us = $&supply_ok_us"
echo "vdd_end = $&vdd_end"
wrdata startup_out.txt v(out)
.endc
.end
