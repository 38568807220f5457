jonosc latch block testbench
* ------------------------------------------------------------------------------
* latch.sp  Latch threshold, set-reset delay and reset race
* ------------------------------------------------------------------------------

.include spice/jonosc.spice
.include spice/jonosc_load.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

* vsup is stepped over 1.62, 1.80 and 1.98 V in the control block. ncorner
* keeps the corner's own supply as a vector. The charging branches run from
* their own source, which is set to 0 V for the DC sweep because the ring
* has no stable operating point.
.param vsup = {vdd}
vsupply  supply  0     {vsup}
rsupply  supply  vdd   10
vmeter   vdd     vddl  0
vcounter counter 0     {vsup}
vcharge  charge  0     {vsup}
vcorner  ncorner 0     {vdd}
rcorner  ncorner 0     1meg

* ------------------------------------------------------------------------------
* Bias stand-in for jonosc_ref
* ------------------------------------------------------------------------------

iref   pb  0   1u
xbm    bm  pb  vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xbc    pb  pc  bm  vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
icasc  pc  0   0.5u
xbd    pc  pc  vdd vdd sky130_fd_pr__pfet_01v8 L=9 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* R and S drives, the core's charging and reset paths
* ------------------------------------------------------------------------------

* Each charging branch steers 2 uA into R or S as in the core, with M3 held
* off for its drain load only, so R and S cross VSW at the core's own slope
* and the latch runs as a ring. The race of the reset against
* the latch flip is then the real one on every edge.
xcharge1a charge1a pb      charge  charge sky130_fd_pr__pfet_01v8     L=4   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcascode1a charge1 pc      charge1a vdd sky130_fd_pr__pfet_01v8    L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcharge1b charge1b pb      charge  charge sky130_fd_pr__pfet_01v8     L=4   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcascode1b charge1 pc      charge1b vdd sky130_fd_pr__pfet_01v8    L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsteer1   r        qn      charge1 vdd sky130_fd_pr__pfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xsteer2   dump1    q       charge1 vdd sky130_fd_pr__pfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xdump1    dump1    dump1   0       0   sky130_fd_pr__nfet_01v8_lvt L=2   W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xreset1   0        qn      0       0   sky130_fd_pr__nfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xreset2   r        qn      0       0   sky130_fd_pr__nfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xramp1    r        0       0       0   sky130_fd_pr__nfet_01v8_lvt L=1   W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0

xcharge2a charge2a pb      charge  charge sky130_fd_pr__pfet_01v8     L=4   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcascode2a charge2 pc      charge2a vdd sky130_fd_pr__pfet_01v8    L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcharge2b charge2b pb      charge  charge sky130_fd_pr__pfet_01v8     L=4   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xcascode2b charge2 pc      charge2b vdd sky130_fd_pr__pfet_01v8    L=1   W=2 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsteer3   s        q       charge2 vdd sky130_fd_pr__pfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xsteer4   dump2    qn      charge2 vdd sky130_fd_pr__pfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xdump2    dump2    dump2   0       0   sky130_fd_pr__nfet_01v8_lvt L=2   W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xreset3   0        q       0       0   sky130_fd_pr__nfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xreset4   s        q       0       0   sky130_fd_pr__nfet_01v8     L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  nrd=0.29  nrs=0.29  sa=0 sb=0 sd=0
xramp2    s        0       0       0   sky130_fd_pr__nfet_01v8_lvt L=1   W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
cwirer    r        0       2f
cwires    s        0       2f

* The ring would run at about 30 ns, faster than the input stage recovers,
* so each input is held low for some 20 to 60 ns more after its release. This
* stands in for the capacitor ramp and keeps the two inputs apart as in the
* oscillator. The hold falls slowly through a long PMOS into a MIM unit.
xholdp1   holdb1   qn      vdd     vdd sky130_fd_pr__pfet_01v8     L=4   W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xholdn1   holdb1   qn      0       0   sky130_fd_pr__nfet_01v8     L=0.15 W=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xholdc1   holdb1   0       sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xholdip1  hold1    holdb1  vdd     vdd sky130_fd_pr__pfet_01v8     L=0.15 W=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xholdin1  hold1    holdb1  0       0   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xholds1   r        hold1   0       0   sky130_fd_pr__nfet_01v8     L=0.5 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

xholdp2   holdb2   q       vdd     vdd sky130_fd_pr__pfet_01v8     L=4   W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xholdn2   holdb2   q       0       0   sky130_fd_pr__nfet_01v8     L=0.15 W=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xholdc2   holdb2   0       sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xholdip2  hold2    holdb2  vdd     vdd sky130_fd_pr__pfet_01v8     L=0.15 W=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xholdin2  hold2    holdb2  0       0   sky130_fd_pr__nfet_01v8     L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xholds2   s        hold2   0       0   sky130_fd_pr__nfet_01v8     L=0.5 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* Q high at the start, so C2 is held and R charges first
.ic v(xlatch.qi)={vsup} v(xlatch.qia)={vsup} v(xlatch.qt)=0
.ic v(xlatch.qbi)=0 v(xlatch.qbia)={vsup} v(xlatch.qbt)=0
.ic v(xlatch.qa)={vsup} v(xlatch.qna)={vsup}
.ic v(q)={vsup} v(qn)=0 v(r)=0 v(s)=0

* ------------------------------------------------------------------------------
* Latch, buffer and their loads
* ------------------------------------------------------------------------------

xlatch       vddl 0 pb pc r s q qn  jonosc_latch
xlatch_wires q qn 0                 jonosc_latch_wires
xbuf         vddl 0 q out           jonosc_buf
xbuf_wires   out 0                  jonosc_buf_wires
xload        counter out            jonosc_load

* R input of the sweep copy straight from a source
vrdc   rdc 0 0
xsweep vdd 0 pb pc rdc 0 qdc qndc jonosc_latch

.control
set num_threads=1
set supplies = ( 1.62 1.80 1.98 )
set tags = ( v1p62 v1p80 v1p98 )
let failures = 0
let flip_worst = 0
let hold_least = 1e30
let tsr_worst = 0
let buf_worst = 0
let bad_pulses = 0
let q_edges = 0
let pulses = 0
let tsr_r_low = -1
let tsr_s_low = -1
let tsr_r_high = -1
let tsr_s_high = -1
let index = 1
while index <= 3
  set supply = $supplies[$&index]
  set tag = $tags[$&index]
  alterparam vsup = $supply
  reset

  * reset clears the save list, so it is given again for each run
  save v(supply) v(ncorner) v(xsweep.xr) v(r) v(s) v(q) v(qn) v(out)
  save v(xlatch.ri) v(xlatch.si) v(xlatch.qi) v(xlatch.qbi) v(xlatch.xr) v(xlatch.xs) i(vmeter)

  * ----------------------------------------------------------------------------
  * Threshold by DC sweep
  * ----------------------------------------------------------------------------

  * VSW is R where the input stage output crosses mid-rail, the same point
  * that the oscillator bench takes as the decision. Each DC point of the
  * whole bench costs some 20 ms, so a 20 mV sweep finds the crossing and
  * a 1 mV sweep over 60 mV around it gives the value.
  alter vcharge dc = 0
  dc vrdc 0 2 20m
  let vhalf = v(supply)[0] / 2
  let vcoarse = -1
  meas dc vcoarse when v(xsweep.xr)=$&vhalf fall=1
  if vcoarse <= 0
    echo "latch: no threshold found at $supply V"
    let failures = failures + 1
    let index = index + 1
    continue
  end
  let fine_low = vcoarse - 30m
  let fine_high = vcoarse + 30m
  set fine_low = "$&fine_low"
  set fine_high = "$&fine_high"
  dc vrdc $fine_low $fine_high 1m
  let vhalf = v(supply)[0] / 2
  let own_gap = abs(v(ncorner)[0] - v(supply)[0])
  let vsw = -1
  meas dc vsw when v(xsweep.xr)=$&vhalf fall=1
  if vsw <= 0
    echo "latch: no threshold found at $supply V"
    let failures = failures + 1
    let index = index + 1
    continue
  end
  echo "vsw_{$tag}_v = $&vsw"
  set threshold = "$&vsw"
  if own_gap < 1e-3
    echo "vsw_v = $&vsw"
  end

  * ----------------------------------------------------------------------------
  * Ring transient, edges taken after 100 ns
  * ----------------------------------------------------------------------------

  alter vcharge dc = $supply
  tran 100p 350n
  let vhalf = v(supply)[0] / 2
  let own_gap = abs(v(ncorner)[0] - v(supply)[0])

  * Every measure starts from a value that no real result can take, so a
  * failed one is caught before it is used.
  let tr_vsw = -1
  let ts_vsw = -1
  let tr_next = -1
  meas tran tr_vsw  when v(r)=$threshold rise=1 from=100n
  meas tran ts_vsw  when v(s)=$threshold rise=1 from=$&tr_vsw
  meas tran tr_next when v(r)=$threshold rise=1 from=$&ts_vsw
  if (tr_vsw < 100n) | (ts_vsw <= tr_vsw) | (tr_next <= ts_vsw)
    echo "latch: the ring stalled at $supply V"
    let failures = failures + 1
    let index = index + 1
    continue
  end
  let tri_rise = -1
  let tri_fall = -1
  let tqbi_rise = -1
  let tq_fall = -1
  let tout_fall = -1
  let tsi_rise = -1
  let tsi_fall = -1
  let tqi_rise = -1
  let tqn_fall = -1
  let tq_rise = -1
  let tout_rise = -1
  let tdecide_r = -1
  let tdecide_s = -1
  let iavg = -1
  let missed = 0
  meas tran tdecide_r when v(xlatch.xr)=$&vhalf fall=1 from=$&tr_vsw
  meas tran tdecide_s when v(xlatch.xs)=$&vhalf fall=1 from=$&ts_vsw
  meas tran tri_rise  when v(xlatch.ri)=$&vhalf rise=1 from=$&tr_vsw
  meas tran tri_fall  when v(xlatch.ri)=$&vhalf fall=1 from=$&tri_rise
  meas tran tqbi_rise when v(xlatch.qbi)=$&vhalf rise=1 from=$&tri_rise
  meas tran tq_fall   when v(q)=$&vhalf fall=1 from=$&tr_vsw
  meas tran tout_fall when v(out)=$&vhalf fall=1 from=$&tq_fall
  meas tran tsi_rise  when v(xlatch.si)=$&vhalf rise=1 from=$&ts_vsw
  meas tran tsi_fall  when v(xlatch.si)=$&vhalf fall=1 from=$&tsi_rise
  meas tran tqi_rise  when v(xlatch.qi)=$&vhalf rise=1 from=$&tsi_rise
  meas tran tqn_fall  when v(qn)=$&vhalf fall=1 from=$&ts_vsw
  meas tran tq_rise   when v(q)=$&vhalf rise=1 from=$&ts_vsw
  meas tran tout_rise when v(out)=$&vhalf rise=1 from=$&tq_rise
  meas tran iavg avg i(vmeter) from=$&tr_vsw to=$&tr_next
  if (tdecide_r <= tr_vsw) | (tdecide_s <= ts_vsw)
    echo "latch: an input stage decision was not found at $supply V"
    let missed = missed + 1
  end
  if (tri_rise <= tr_vsw) | (tri_fall <= tri_rise) | (tqbi_rise <= tri_rise) | (tq_fall <= tr_vsw) | (tout_fall <= tq_fall)
    echo "latch: an R edge measure failed at $supply V"
    let missed = missed + 1
  end
  if (tsi_rise <= ts_vsw) | (tsi_fall <= tsi_rise) | (tqi_rise <= tsi_rise) | (tqn_fall <= ts_vsw) | (tq_rise <= ts_vsw) | (tout_rise <= tq_rise)
    echo "latch: an S edge measure failed at $supply V"
    let missed = missed + 1
  end
  if iavg <= 0
    echo "latch: supply current not measured at $supply V"
    let missed = missed + 1
  end
  if missed > 0
    let failures = failures + 1
    let index = index + 1
    continue
  end

  * tSR runs from the input at VSW to the edge that releases the other
  * capacitor (Q falling after R, QN falling after S). The decision lag is
  * its share up to the input stage output at mid-rail, where the core bench
  * ends tSW. The input hold is how long the NOR input stays high before
  * the reset removes it.
  let tsr_r = (tq_fall - tr_vsw) * 1e9
  let tsr_s = (tqn_fall - ts_vsw) * 1e9
  let flip_r = (tqbi_rise - tri_rise) * 1e9
  let flip_s = (tqi_rise - tsi_rise) * 1e9
  let hold_r = (tri_fall - tri_rise) * 1e9
  let hold_s = (tsi_fall - tsi_rise) * 1e9
  let buf_fall = (tout_fall - tq_fall) * 1e9
  let buf_rise = (tout_rise - tq_rise) * 1e9
  let ring_ns = (tr_next - tr_vsw) * 1e9
  let lag_r = (tdecide_r - tr_vsw) * 1e9
  let lag_s = (tdecide_s - ts_vsw) * 1e9
  echo "tsr_r_{$tag}_ns = $&tsr_r"
  echo "tsr_s_{$tag}_ns = $&tsr_s"
  echo "flip_r_{$tag}_ns = $&flip_r"
  echo "flip_s_{$tag}_ns = $&flip_s"
  echo "input_hold_r_{$tag}_ns = $&hold_r"
  echo "input_hold_s_{$tag}_ns = $&hold_s"
  echo "buf_fall_{$tag}_ns = $&buf_fall"
  echo "buf_rise_{$tag}_ns = $&buf_rise"
  echo "ring_period_{$tag}_ns = $&ring_ns"
  echo "decision_lag_r_{$tag}_ns = $&lag_r"
  echo "decision_lag_s_{$tag}_ns = $&lag_s"
  let tsr_worst = max(tsr_worst, max(tsr_r, tsr_s))
  let flip_worst = max(flip_worst, max(flip_r, flip_s))
  let hold_least = min(hold_least, min(hold_r, hold_s))
  let buf_worst = max(buf_worst, max(buf_fall, buf_rise))
  if index = 1
    let tsr_r_low = tsr_r
    let tsr_s_low = tsr_s
  end
  if index = 3
    let tsr_r_high = tsr_r
    let tsr_s_high = tsr_s
  end
  if own_gap < 1e-3
    let ring_ua = iavg * 1e6
    echo "ring_ua = $&ring_ua"
  end

  * ----------------------------------------------------------------------------
  * Q transitions against input pulses
  * ----------------------------------------------------------------------------

  * A pulse is the latch's decision node (ri or si) rising through
  * mid-rail, since xr and xs swing only part of the rail. Every pulse must
  * be followed by exactly one Q transition before the next pulse. The count
  * stops at the first pulse after 330 ns, so the last counted pulse has had
  * time for its transition.
  let qv = v(q)
  let rv = v(xlatch.ri)
  let sv = v(xlatch.si)
  let tv = time
  let n = length(tv)
  let count = 0
  let edges = 0
  let since_pulse = -1
  let bad = 0
  let i = 1
  while i < n
    if tv[i] > 100n
      if ((rv[i] > vhalf) & (rv[i-1] <= vhalf)) | ((sv[i] > vhalf) & (sv[i-1] <= vhalf))
        if tv[i] > 330n
          break
        end
        if (since_pulse >= 0) & (since_pulse <> 1)
          let bad = bad + 1
        end
        let count = count + 1
        let since_pulse = 0
      end
      if ((qv[i] - vhalf) * (qv[i-1] - vhalf) < 0) & (since_pulse >= 0)
        let edges = edges + 1
        let since_pulse = since_pulse + 1
      end
    end
    let i = i + 1
  end
  if since_pulse <> 1
    let bad = bad + 1
  end
  if count < 3
    echo "latch: only $&count input pulses after 100 ns at $supply V"
    let failures = failures + 1
  end
  echo "q_transitions_{$tag} = $&edges"
  echo "input_pulses_{$tag} = $&count"
  let q_edges = q_edges + edges
  let pulses = pulses + count
  let bad_pulses = bad_pulses + bad
  let index = index + 1
end

if failures > 0
  echo "latch: $&failures supplies not measured"
  quit 1
end

* ------------------------------------------------------------------------------
* Summary over the three supplies
* ------------------------------------------------------------------------------

let tsr_slope = max(abs(tsr_r_high - tsr_r_low), abs(tsr_s_high - tsr_s_low)) / 0.36
let reset_margin = hold_least / flip_worst
let q_per_pulse = q_edges / pulses
echo "tsr_worst_ns = $&tsr_worst"
echo "tsr_slope_ns_per_v = $&tsr_slope"
echo "flip_worst_ns = $&flip_worst"
echo "input_hold_least_ns = $&hold_least"
echo "reset_margin = $&reset_margin"
echo "buf_worst_ns = $&buf_worst"
echo "q_per_pulse = $&q_per_pulse"
echo "q_bad_pulses = $&bad_pulses"
.endc
.end
