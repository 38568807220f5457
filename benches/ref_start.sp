jonosc ref_start: reference start-up on a supply ramp
* ------------------------------------------------------------------------------
* ref_start.sp  reference settling after a supply ramp from zero
* ------------------------------------------------------------------------------

.param tramp  = 1e-5
.param stress = 0

* supply ramp, op point taken at the full supply
VSUP vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
RSUP vsup vdd 10
VGND vss 0 0

* reference
XREF vdd vss pb pc jonosc_ref

* charging mirror copy, 2 units, output held at 0.4 V
XMA  ta   pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMAC out  pc ta  vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
VOUT out 0 0.4

* gate load of the other mirrors, 5 units
XML  tl   pb vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=8 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XMLC load pc tl  vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
VLOAD load 0 0.4

* bench settings read back in the control block
VTRAMP  ptramp  0 {tramp}
VSTRESS pstress 0 {stress}
BVT     pvt     0 v = 8.617333e-5 * (temper + 273.15)

.nodeset v(pb)=0.5 v(xref.sense)=1.0
.ic      v(pb)=0   v(xref.sense)=0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Intended operating point, conducting state
* ------------------------------------------------------------------------------

op
let stressed = v(pstress)

* The stress case weakens the sense-branch mirror by 2 %, the sign that
* pulls the loop down in the resistor-only state (DR-8). The multiplier is
* altered, not the width, because the kit's models are binned and a width
* of 1.96 um has no bin.
if stressed > 0.5
  alter @m.xref.xmp2.msky130_fd_pr__pfet_01v8[m] = 0.98
  op
end

* read in the plot of the last op, which the stress case replaces
let ramp = v(ptramp)
let iop = i(vout)
if abs(iop) < 1e-7
  echo "ref_start: no conducting operating point"
  quit 1
end

* The resistor-only state also carries current, but its diodes are off and
* R1 drops almost nothing. The conducting state drops VT ln 8 across R1, so
* anything under half of that is the wrong state.
let drop = v(xref.emit8) - v(xref.diode8)
let drop_min = 0.5 * v(pvt) * ln(8)
let r1_drop_mv = drop * 1e3
echo "r1_drop_mv = $&r1_drop_mv"
if drop < drop_min
  echo "ref_start: operating point is the resistor-only state"
  quit 1
end
let iref = iop
set iref_value = "$&iref"
let tstop = ramp + 30e-6
let tstep = ramp / 2000
if tstep > 20e-9
  let tstep = 20e-9
end
let tmax = 50e-9
if ramp > 1e-4
  let tmax = 200e-9
end

* ------------------------------------------------------------------------------
* Start from zero, mirror gate at VDD
* ------------------------------------------------------------------------------

* With uic every node starts at 0 V, which is also VDD at the start of the ramp.
* Gear integration is used because the trapezoidal rule leaves i(vout)
* alternating by about 1.3 % between steps once settled (ff, -40 C).
save v(vsup) i(vout)
option method=gear
tran $&tstep $&tstop 0 $&tmax uic

let error = abs(i(vout) / $iref_value - 1) * 100
let tcross = -1
meas tran tcross when v(vsup)=1.62 rise=1
if tcross <= 0
  echo "ref_start: supply never reached 1.62 V"
  quit 1
end

* Settle time runs from VDD at 1.62 V to the last exit from the 1 % band.
* A run that ends outside the band prints the whole span after 1.62 V, a
* lower bound that fails the row.
let final = error[length(error) - 1]
if final >= 1
  echo "ref_start: current ends outside 1 % of the operating point"
  let tend = time[length(time) - 1]
  let settle_us = (tend - tcross) * 1e6
else
  let tlast = -1
  meas tran tlast when error=1 fall=last
  if tlast <= 0
    echo "ref_start: no exit from the 1 % band found"
    quit 1
  end
  let settle_us = (tlast - tcross) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
end
let error_pct = final
let iop_ua = $iref_value * 0.5e6
echo "iop_ua = $&iop_ua"
echo "settle_us = $&settle_us"
echo "error_pct = $&error_pct"
.endc

.end
