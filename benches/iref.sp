jonosc iref: charging-mirror current over temperature
* ------------------------------------------------------------------------------
* iref.sp  reference current drift, -40 to 125 C
* ------------------------------------------------------------------------------

* supply
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
VGND vss 0 0

* reference, chop state A
XREF vdd vss pb pc ch chb jonosc_ref
VCH  ch  0   0
VCHB chb vdd 0

* charging mirror copy, 2 units, output held at 0.4 V
XMA  ta   pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
XMAC out  pc ta  vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
VOUT out 0 0.4

* gate load of the other mirrors, 8 units: the core's four, the latch's
* bias and the supply path's three
XML  tl   pb vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0
XMLC load pc tl  vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
VLOAD load 0 0.4

.control
set num_threads=1
dc temp -40 125 5
let iout = i(vout)
let imax = vecmax(iout)
let imin = vecmin(iout)
meas dc iref27 find iout at=27
if iref27 = 0
  echo "iref: no value at 27 C"
  quit 1
end
let drift = (imax - imin) / iref27 * 100
let iua = iref27 * 1e6
let tilt = (iout[length(iout) - 1] - iout[0]) / iref27 * 100
echo "iref_ua = $&iua"
echo "drift_pct = $&drift"
echo "tilt_pct = $&tilt"
print iout

* start-up branch after start, 27 C
option temp=27
op
let istart = @m.xref.xms12.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xref.xmn6.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xref.xmp8.msky130_fd_pr__pfet_01v8[id]
let startup_na = istart * 1e9
echo "startup_na = $&startup_na"
.endc

.end
