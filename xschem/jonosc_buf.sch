v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_buf.sch  Two-stage output buffer} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=Q}
C {opin.sym} 0 -140 0 0 {name=p3 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MO1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 280 0 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 320 0 0 0 {name=l104 lab=VDD}
T {first stage, light Q load} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MO1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l105 lab=QB}
C {lab_pin.sym} 620 30 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l107 lab=Q}
C {lab_pin.sym} 620 0 0 0 {name=l108 lab=VSS}
T {first stage} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MO2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l110 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l111 lab=QB}
C {lab_pin.sym} 920 0 0 0 {name=l112 lab=VDD}
T {drives flop D and 10 fF} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MO2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l113 lab=OUT}
C {lab_pin.sym} 1220 30 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l115 lab=QB}
C {lab_pin.sym} 1220 0 0 0 {name=l116 lab=VSS}
T {output stage} 1240 -10 0 0 0.2 0.2 {}
