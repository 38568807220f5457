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
XREF vdd vss pb pc ch chb jonosc_ref

* Each chop line follows VDD or ground through a gain of 1 or 0, as the
* divider's outputs do during the ramp. The control block sets the gains
* for each chop state.
ECH  ch  0 vdd 0 0
ECHB chb 0 vdd 0 1

* charging mirror copy, 2 units, output held at 0.4 V
XMA  ta   pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMAC out  pc ta  vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
VOUT out 0 0.4

* gate load of the other mirrors, 8 units: the core's four, the latch's
* bias and the supply path's three
XML  tl   pb vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0
XMLC load pc tl  vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
VLOAD load 0 0.4

* bench settings read back in the control block
VTRAMP  ptramp  0 {tramp}
VSTRESS pstress 0 {stress}
BVT     pvt     0 v = 8.617333e-5 * (temper + 273.15)

.nodeset v(pb)=0.5 v(xref.sense)=1.0
.ic      v(pb)=0   v(xref.sense)=0

.control
set num_threads=1
save v(vsup) i(vout) v(xref.emit8) v(xref.diode8) v(ptramp) v(pstress) v(pvt)
option method=gear

* ------------------------------------------------------------------------------
* Bench settings
* ------------------------------------------------------------------------------

op
let ramp = v(ptramp)
let tstop = ramp + 30e-6
let tstep = ramp / 2000
if tstep > 20e-9
  let tstep = 20e-9
end
let tmax = 50e-9
if ramp > 1e-4
  let tmax = 200e-9
end
set tstop = "$&tstop"
set tstep = "$&tstep"
set tmax  = "$&tmax"

* The resistor-only state also carries current, but its diodes are off and
* R1 drops almost nothing. The conducting state drops VT ln 8 across R1, so
* anything under half of that is the wrong state.
let drop_min = 0.5 * v(pvt) * ln(8)
set drop_min = "$&drop_min"

* The stress case weakens the mirror that feeds the sense branch by 2 %, the
* sign that pulls the loop down in the resistor-only state (DR-8). That is
* MP2 in chop state A and MP1 in state B. The multiplier is altered, not the
* width, because the kit's models are binned.
let mp1_m = @m.xref.xmp1.msky130_fd_pr__pfet_01v8[m]
let mp2_m = @m.xref.xmp2.msky130_fd_pr__pfet_01v8[m]
let mp1_sense = mp1_m
let mp2_sense = mp2_m
if v(pstress) > 0.5
  let mp1_sense = 0.98 * mp1_m
  let mp2_sense = 0.98 * mp2_m
end
set mp1_m     = "$&mp1_m"
set mp2_m     = "$&mp2_m"
set mp1_sense = "$&mp1_sense"
set mp2_sense = "$&mp2_sense"

foreach chop 0 1

* ------------------------------------------------------------------------------
* Chop state
* ------------------------------------------------------------------------------

  if $chop = 0
    set state = a
    alter ech  gain = 0
    alter echb gain = 1
    alter @m.xref.xmp1.msky130_fd_pr__pfet_01v8[m] = $mp1_m
    alter @m.xref.xmp2.msky130_fd_pr__pfet_01v8[m] = $mp2_sense
  else
    set state = b
    alter ech  gain = 1
    alter echb gain = 0
    alter @m.xref.xmp1.msky130_fd_pr__pfet_01v8[m] = $mp1_sense
    alter @m.xref.xmp2.msky130_fd_pr__pfet_01v8[m] = $mp2_m
  end

* ------------------------------------------------------------------------------
* Intended operating point, conducting state
* ------------------------------------------------------------------------------

  op
  let iop = i(vout)
  if abs(iop) < 1e-7
    echo "ref_start: no conducting operating point in chop state $state"
    quit 1
  end
  let drop = v(xref.emit8) - v(xref.diode8)
  let r1_drop_mv = drop * 1e3
  echo "r1_drop_{$state}_mv = $&r1_drop_mv"
  if drop < $drop_min
    echo "ref_start: operating point is the resistor-only state in chop state $state"
    quit 1
  end
  set iref_value = "$&iop"
  set r1_drop_{$state} = "$&r1_drop_mv"

* ------------------------------------------------------------------------------
* Start from zero, mirror gate at VDD
* ------------------------------------------------------------------------------

* With uic every node starts at 0 V, which is also VDD at the start of the
* ramp. Gear integration is used because the trapezoidal rule leaves i(vout)
* alternating by about 1.3 % between steps once settled (ff, -40 C).
  tran $tstep $tstop 0 $tmax uic

  let error = abs(i(vout) / $iref_value - 1) * 100
  let tcross = -1
  meas tran tcross when v(vsup)=1.62 rise=1
  if tcross <= 0
    echo "ref_start: supply never reached 1.62 V in chop state $state"
    quit 1
  end

* Settle time runs from VDD at 1.62 V to the last exit from the 1 % band.
* A run that ends outside the band prints the whole span after 1.62 V, a
* lower bound that fails the row.
  let final = error[length(error) - 1]
  if final >= 1
    echo "ref_start: current ends outside 1 % of the operating point in chop state $state"
    let tend = time[length(time) - 1]
    let settle_us = (tend - tcross) * 1e6
  else
    let tlast = -1
    meas tran tlast when error=1 fall=last
    if tlast <= 0
      echo "ref_start: no exit from the 1 % band found in chop state $state"
      quit 1
    end
    let settle_us = (tlast - tcross) * 1e6
    if settle_us < 0
      let settle_us = 0
    end
  end
  let iop_ua = $iref_value * 0.5e6
  echo "iop_{$state}_ua = $&iop_ua"
  echo "settle_{$state}_us = $&settle_us"
  echo "error_{$state}_pct = $&final"
  set iop_{$state}    = "$&iop_ua"
  set settle_{$state} = "$&settle_us"
  set error_{$state}  = "$&final"
end

* ------------------------------------------------------------------------------
* Worse of the two chop states
* ------------------------------------------------------------------------------

* The smaller current and the smaller R1 drop are reported, being the
* weaker operating point and the one nearer the resistor-only state.
let settle_us  = $settle_a
let error_pct  = $error_a
let iop_ua     = $iop_a
let r1_drop_mv = $r1_drop_a
if $settle_b > settle_us
  let settle_us = $settle_b
end
if $error_b > error_pct
  let error_pct = $error_b
end
if $iop_b < iop_ua
  let iop_ua = $iop_b
end
if $r1_drop_b < r1_drop_mv
  let r1_drop_mv = $r1_drop_b
end
echo "r1_drop_mv = $&r1_drop_mv"
echo "iop_ua = $&iop_ua"
echo "settle_us = $&settle_us"
echo "error_pct = $&error_pct"
.endc

.end
