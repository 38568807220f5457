jonosc latch block bench
* ------------------------------------------------------------------------------
* latch.sp  Latch threshold, delay and reset race
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and bias fixture
* ------------------------------------------------------------------------------

vsupply vsup 0 {vdd}
rsupply vsup vdd 10
vmeter  vdd vddl 0

* Stand-in for jonosc_ref, one mirror unit with a low-voltage cascode bias
xfb1 pbx pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xfb2 pb pc pbx vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
ibias pb 0 1u
xfc1 pc pc vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
icasc pc 0 1u

* ------------------------------------------------------------------------------
* Inputs with source impedance
* ------------------------------------------------------------------------------

vrdrive rdrive 0 pwl(0 0 100n 0 100.1n {vdd} 140n {vdd} 140.1n 0 300n 0 300.1n {vdd} 303n {vdd} 303.1n 0)
rrdrive rdrive r 10k
vsdrive sdrive 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0)
rsdrive sdrive s 10k

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------

xlatch vddl 0 pb pc r s q qn jonosc_latch
xbuf   vddl 0 q out jonosc_buf

* Reset switches, one of them removing the input as in the core
xswr1 r qn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xswr2 0 qn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xstr  0 qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsws1 s q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsws2 0 q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsts  0 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
cwireq  q  0 10f
cwireqn qn 0 10f

* Flop D pin equivalent and wire
xdpn 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdpp vdd out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
cwireo out 0 10f

* Second copy for the threshold sweep, R straight from a source
vrdc rdc 0 0
xsweep vdd 0 pb pc rdc 0 qdc qndc jonosc_latch

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Threshold by DC sweep
* ------------------------------------------------------------------------------

dc vrdc 0 2 1m
let half = v(vdd)[0] / 2
meas dc vsw when v(xsweep.ri) = half rise=1
if vsw > 0
  echo "vsw = $&vsw"
  set vswv = $&vsw
else
  echo "vsw failed"
  quit 1
end

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

save r s q qn out xlatch.ri xlatch.si xlatch.qi xlatch.qbi i(vmeter) vdd
tran 5p 360n

let half = v(vdd)[0] / 2
meas tran tr_r  when v(r) = $vswv rise=1 from=90n
meas tran tq_f  when v(q) = half fall=1 from=90n
meas tran tqn_r when v(qn) = half rise=1 from=90n
meas tran tri   when v(xlatch.ri) = half rise=1 from=90n
meas tran tqbi  when v(xlatch.qbi) = half rise=1 from=90n
meas tran ts_r  when v(s) = $vswv rise=1 from=190n
meas tran tq_r  when v(q) = half rise=1 from=190n
meas tran tqn_f when v(qn) = half fall=1 from=190n
meas tran tsi   when v(xlatch.si) = half rise=1 from=190n
meas tran tqi   when v(xlatch.qi) = half rise=1 from=190n
meas tran tout  when v(out) = half rise=1 from=190n

let tsr_fall   = (tq_f - tr_r) * 1e9
let tsr_rise   = (tq_r - ts_r) * 1e9
let tsrn_rise  = (tqn_r - tr_r) * 1e9
let tsrn_fall  = (tqn_f - ts_r) * 1e9
let flip_r     = (tqbi - tri) * 1e9
let flip_s     = (tqi - tsi) * 1e9
let reset_r    = (tqn_r - tri) * 1e9
let reset_s    = (tq_r - tsi) * 1e9
let margin_r   = reset_r / flip_r
let margin_s   = reset_s / flip_s
echo "tsr_q_fall_ns = $&tsr_fall"
echo "tsr_qn_rise_ns = $&tsrn_rise"
echo "tsr_q_rise_ns = $&tsr_rise"
echo "tsr_qn_fall_ns = $&tsrn_fall"
echo "flip_r_ns = $&flip_r"
echo "flip_s_ns = $&flip_s"
echo "reset_delay_r_ns = $&reset_r"
echo "reset_delay_s_ns = $&reset_s"
echo "dr3_margin_r = $&margin_r"
echo "dr3_margin_s = $&margin_s"

* Q must change exactly once per R or S pulse after the first set
let cross3 = 0
let cross4 = 0
meas tran cross3 when v(q) = half cross=3 from=60n
meas tran cross4 when v(q) = half cross=4 from=60n
let edges = 3
if cross3 = 0
  let edges = 2
end
if cross4 > 0
  let edges = 4
end
echo "q_transitions = $&edges"

meas tran charge integ i(vmeter) from=60n to=360n
meas tran istatic avg i(vmeter) from=80n to=95n
let iavg = (istatic + (charge - istatic * 300n) / 300n * 0.5) * 1e6
let istat = istatic * 1e6
echo "istatic_ua = $&istat"
echo "iavg_ua_at_0p6us = $&iavg"
.endc
.end
