v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_latch.sch  Starved SR latch with cascoded input stages} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=PB}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=PC}
C {ipin.sym} 0 -120 0 0 {name=p4 lab=R}
C {ipin.sym} 0 -100 0 0 {name=p5 lab=S}
C {opin.sym} 0 -80 0 0 {name=p6 lab=Q}
C {opin.sym} 0 -60 0 0 {name=p7 lab=QN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MR1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l101 lab=CR}
C {lab_pin.sym} 320 30 0 0 {name=l102 lab=NR}
C {lab_pin.sym} 280 0 0 0 {name=l103 lab=R}
C {lab_pin.sym} 320 0 0 0 {name=l104 lab=VSS}
T {R input, two fingers share the drain} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MR2 L=0.5 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l105 lab=NR}
C {lab_pin.sym} 620 30 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l107 lab=NR}
C {lab_pin.sym} 620 0 0 0 {name=l108 lab=VSS}
T {level shift diode, wide: VSW 1.12 V at ss_cold} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MR7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l109 lab=XR}
C {lab_pin.sym} 920 30 0 0 {name=l110 lab=CR}
C {lab_pin.sym} 880 0 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l112 lab=VSS}
T {cascode keeps the input drain off XR} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MR8 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l113 lab=CR}
C {lab_pin.sym} 1220 30 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l115 lab=NB}
C {lab_pin.sym} 1220 0 0 0 {name=l116 lab=VSS}
T {50 nA bleed holds the cascode on} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MR3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l118 lab=PR}
C {lab_pin.sym} 1480 0 0 0 {name=l119 lab=PB}
C {lab_pin.sym} 1520 0 0 0 {name=l120 lab=VDD}
T {L = 1: 2 uA load} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MR4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l121 lab=PR}
C {lab_pin.sym} 1820 30 0 0 {name=l122 lab=XR}
C {lab_pin.sym} 1780 0 0 0 {name=l123 lab=PC}
C {lab_pin.sym} 1820 0 0 0 {name=l124 lab=VDD}
T {load cascode} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MR5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l126 lab=RI}
C {lab_pin.sym} 280 200 0 0 {name=l127 lab=XR}
C {lab_pin.sym} 320 200 0 0 {name=l128 lab=VDD}
T {sharpen, W = 1.26 trips below mid-rail at ff_hot} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MR6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l129 lab=RI}
C {lab_pin.sym} 620 230 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l131 lab=XR}
C {lab_pin.sym} 620 200 0 0 {name=l132 lab=VSS}
T {sharpen} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MS1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l133 lab=CS}
C {lab_pin.sym} 920 230 0 0 {name=l134 lab=NS}
C {lab_pin.sym} 880 200 0 0 {name=l135 lab=S}
C {lab_pin.sym} 920 200 0 0 {name=l136 lab=VSS}
T {S input, two fingers share the drain} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MS2 L=0.5 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l137 lab=NS}
C {lab_pin.sym} 1220 230 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l139 lab=NS}
C {lab_pin.sym} 1220 200 0 0 {name=l140 lab=VSS}
T {level shift diode, wide: VSW 1.12 V at ss_cold} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l141 lab=XS}
C {lab_pin.sym} 1520 230 0 0 {name=l142 lab=CS}
C {lab_pin.sym} 1480 200 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1520 200 0 0 {name=l144 lab=VSS}
T {cascode keeps the input drain off XS} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MS8 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l145 lab=CS}
C {lab_pin.sym} 1820 230 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l147 lab=NB}
C {lab_pin.sym} 1820 200 0 0 {name=l148 lab=VSS}
T {50 nA bleed holds the cascode on} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l150 lab=PS}
C {lab_pin.sym} 280 400 0 0 {name=l151 lab=PB}
C {lab_pin.sym} 320 400 0 0 {name=l152 lab=VDD}
T {L = 1: 2 uA load} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l153 lab=PS}
C {lab_pin.sym} 620 430 0 0 {name=l154 lab=XS}
C {lab_pin.sym} 580 400 0 0 {name=l155 lab=PC}
C {lab_pin.sym} 620 400 0 0 {name=l156 lab=VDD}
T {load cascode} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MS5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l158 lab=SI}
C {lab_pin.sym} 880 400 0 0 {name=l159 lab=XS}
C {lab_pin.sym} 920 400 0 0 {name=l160 lab=VDD}
T {sharpen, W = 1.26 trips below mid-rail at ff_hot} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l161 lab=SI}
C {lab_pin.sym} 1220 430 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l163 lab=XS}
C {lab_pin.sym} 1220 400 0 0 {name=l164 lab=VSS}
T {sharpen} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1520 430 0 0 {name=l166 lab=PN}
C {lab_pin.sym} 1480 400 0 0 {name=l167 lab=PB}
C {lab_pin.sym} 1520 400 0 0 {name=l168 lab=VDD}
T {half unit: starving branch} 1540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MB2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l169 lab=PN}
C {lab_pin.sym} 1820 430 0 0 {name=l170 lab=NB}
C {lab_pin.sym} 1780 400 0 0 {name=l171 lab=PC}
C {lab_pin.sym} 1820 400 0 0 {name=l172 lab=VDD}
T {half unit cascode} 1840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MB3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l173 lab=NB}
C {lab_pin.sym} 320 630 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l175 lab=NB}
C {lab_pin.sym} 320 600 0 0 {name=l176 lab=VSS}
T {starving diode} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MQI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l178 lab=QIA}
C {lab_pin.sym} 580 600 0 0 {name=l179 lab=RI}
C {lab_pin.sym} 620 600 0 0 {name=l180 lab=VDD}
T {NOR pull-up, W = 1 keeps RI light} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MQI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l181 lab=QIA}
C {lab_pin.sym} 920 630 0 0 {name=l182 lab=QI}
C {lab_pin.sym} 880 600 0 0 {name=l183 lab=QBI}
C {lab_pin.sym} 920 600 0 0 {name=l184 lab=VDD}
T {NOR pull-up, W = 2 for the flip} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MQI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l185 lab=QI}
C {lab_pin.sym} 1220 630 0 0 {name=l186 lab=QT}
C {lab_pin.sym} 1180 600 0 0 {name=l187 lab=RI}
C {lab_pin.sym} 1220 600 0 0 {name=l188 lab=VSS}
T {NOR pull-down} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MQI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l189 lab=QI}
C {lab_pin.sym} 1520 630 0 0 {name=l190 lab=QT}
C {lab_pin.sym} 1480 600 0 0 {name=l191 lab=QBI}
C {lab_pin.sym} 1520 600 0 0 {name=l192 lab=VSS}
T {NOR pull-down} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MQI5 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l193 lab=QT}
C {lab_pin.sym} 1820 630 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l195 lab=NB}
C {lab_pin.sym} 1820 600 0 0 {name=l196 lab=VSS}
T {starving, minimum L for the peak} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MQBI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 320 830 0 0 {name=l198 lab=QBIA}
C {lab_pin.sym} 280 800 0 0 {name=l199 lab=SI}
C {lab_pin.sym} 320 800 0 0 {name=l200 lab=VDD}
T {NOR pull-up, W = 1 keeps SI light} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MQBI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l201 lab=QBIA}
C {lab_pin.sym} 620 830 0 0 {name=l202 lab=QBI}
C {lab_pin.sym} 580 800 0 0 {name=l203 lab=QI}
C {lab_pin.sym} 620 800 0 0 {name=l204 lab=VDD}
T {NOR pull-up, W = 2 for the flip} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MQBI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l205 lab=QBI}
C {lab_pin.sym} 920 830 0 0 {name=l206 lab=QBT}
C {lab_pin.sym} 880 800 0 0 {name=l207 lab=SI}
C {lab_pin.sym} 920 800 0 0 {name=l208 lab=VSS}
T {NOR pull-down} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MQBI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l209 lab=QBI}
C {lab_pin.sym} 1220 830 0 0 {name=l210 lab=QBT}
C {lab_pin.sym} 1180 800 0 0 {name=l211 lab=QI}
C {lab_pin.sym} 1220 800 0 0 {name=l212 lab=VSS}
T {NOR pull-down} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MQBI5 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l213 lab=QBT}
C {lab_pin.sym} 1520 830 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l215 lab=NB}
C {lab_pin.sym} 1520 800 0 0 {name=l216 lab=VSS}
T {starving, minimum L for the peak} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1820 830 0 0 {name=l218 lab=QA}
C {lab_pin.sym} 1780 800 0 0 {name=l219 lab=RI}
C {lab_pin.sym} 1820 800 0 0 {name=l220 lab=VDD}
T {Q NOR, W = 1 keeps RI light} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MD2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l221 lab=QA}
C {lab_pin.sym} 320 1030 0 0 {name=l222 lab=Q}
C {lab_pin.sym} 280 1000 0 0 {name=l223 lab=QBI}
C {lab_pin.sym} 320 1000 0 0 {name=l224 lab=VDD}
T {Q NOR, a copy of QI} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l225 lab=Q}
C {lab_pin.sym} 620 1030 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l227 lab=RI}
C {lab_pin.sym} 620 1000 0 0 {name=l228 lab=VSS}
T {Q NOR, drives the 15 fF release edge} 640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l229 lab=Q}
C {lab_pin.sym} 920 1030 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 880 1000 0 0 {name=l231 lab=QBI}
C {lab_pin.sym} 920 1000 0 0 {name=l232 lab=VSS}
T {Q NOR, a copy of QI} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=ME1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 1520 1030 0 0 {name=l238 lab=QNA}
C {lab_pin.sym} 1480 1000 0 0 {name=l239 lab=SI}
C {lab_pin.sym} 1520 1000 0 0 {name=l240 lab=VDD}
T {QN NOR, W = 1 keeps SI light} 1540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=ME2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l241 lab=QNA}
C {lab_pin.sym} 1820 1030 0 0 {name=l242 lab=QN}
C {lab_pin.sym} 1780 1000 0 0 {name=l243 lab=QI}
C {lab_pin.sym} 1820 1000 0 0 {name=l244 lab=VDD}
T {QN NOR, a copy of QBI} 1840 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=ME3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l245 lab=QN}
C {lab_pin.sym} 320 1230 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l247 lab=SI}
C {lab_pin.sym} 320 1200 0 0 {name=l248 lab=VSS}
T {QN NOR, drives the 15 fF release edge} 340 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=ME4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l249 lab=QN}
C {lab_pin.sym} 620 1230 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l251 lab=QI}
C {lab_pin.sym} 620 1200 0 0 {name=l252 lab=VSS}
T {QN NOR, a copy of QBI} 640 1190 0 0 0.2 0.2 {}
