v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_latch.sch  Starved SR latch with delayed drivers} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=PB}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=PC}
C {ipin.sym} 0 -120 0 0 {name=p4 lab=R}
C {ipin.sym} 0 -100 0 0 {name=p5 lab=S}
C {opin.sym} 0 -80 0 0 {name=p6 lab=Q}
C {opin.sym} 0 -60 0 0 {name=p7 lab=QN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MR1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l101 lab=XR}
C {lab_pin.sym} 320 30 0 0 {name=l102 lab=NR}
C {lab_pin.sym} 280 0 0 0 {name=l103 lab=R}
C {lab_pin.sym} 320 0 0 0 {name=l104 lab=VSS}
T {R input, lvt so VSW sits mid-window} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MR2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l105 lab=NR}
C {lab_pin.sym} 620 30 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l107 lab=NR}
C {lab_pin.sym} 620 0 0 0 {name=l108 lab=VSS}
T {level shift diode, lvt: VSW 1.10 V at ss_cold} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MR3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l110 lab=PR}
C {lab_pin.sym} 880 0 0 0 {name=l111 lab=PB}
C {lab_pin.sym} 920 0 0 0 {name=l112 lab=VDD}
T {half unit: 0.5 uA load} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MR4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l113 lab=PR}
C {lab_pin.sym} 1220 30 0 0 {name=l114 lab=XR}
C {lab_pin.sym} 1180 0 0 0 {name=l115 lab=PC}
C {lab_pin.sym} 1220 0 0 0 {name=l116 lab=VDD}
T {half unit cascode} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MR5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l118 lab=RI}
C {lab_pin.sym} 1480 0 0 0 {name=l119 lab=XR}
C {lab_pin.sym} 1520 0 0 0 {name=l120 lab=VDD}
T {sharpen} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MR6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l121 lab=RI}
C {lab_pin.sym} 1820 30 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l123 lab=XR}
C {lab_pin.sym} 1820 0 0 0 {name=l124 lab=VSS}
T {sharpen} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MS1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l125 lab=XS}
C {lab_pin.sym} 320 230 0 0 {name=l126 lab=NS}
C {lab_pin.sym} 280 200 0 0 {name=l127 lab=S}
C {lab_pin.sym} 320 200 0 0 {name=l128 lab=VSS}
T {S input, lvt so VSW sits mid-window} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MS2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l129 lab=NS}
C {lab_pin.sym} 620 230 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l131 lab=NS}
C {lab_pin.sym} 620 200 0 0 {name=l132 lab=VSS}
T {level shift diode, lvt: VSW 1.10 V at ss_cold} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MS3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 920 230 0 0 {name=l134 lab=PS}
C {lab_pin.sym} 880 200 0 0 {name=l135 lab=PB}
C {lab_pin.sym} 920 200 0 0 {name=l136 lab=VDD}
T {half unit: 0.5 uA load} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l137 lab=PS}
C {lab_pin.sym} 1220 230 0 0 {name=l138 lab=XS}
C {lab_pin.sym} 1180 200 0 0 {name=l139 lab=PC}
C {lab_pin.sym} 1220 200 0 0 {name=l140 lab=VDD}
T {half unit cascode} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MS5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1520 230 0 0 {name=l142 lab=SI}
C {lab_pin.sym} 1480 200 0 0 {name=l143 lab=XS}
C {lab_pin.sym} 1520 200 0 0 {name=l144 lab=VDD}
T {sharpen} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MS6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l145 lab=SI}
C {lab_pin.sym} 1820 230 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l147 lab=XS}
C {lab_pin.sym} 1820 200 0 0 {name=l148 lab=VSS}
T {sharpen} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l150 lab=PN}
C {lab_pin.sym} 280 400 0 0 {name=l151 lab=PB}
C {lab_pin.sym} 320 400 0 0 {name=l152 lab=VDD}
T {half unit: starving branch} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MB2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l153 lab=PN}
C {lab_pin.sym} 620 430 0 0 {name=l154 lab=NB}
C {lab_pin.sym} 580 400 0 0 {name=l155 lab=PC}
C {lab_pin.sym} 620 400 0 0 {name=l156 lab=VDD}
T {half unit cascode} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MB3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l157 lab=NB}
C {lab_pin.sym} 920 430 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 880 400 0 0 {name=l159 lab=NB}
C {lab_pin.sym} 920 400 0 0 {name=l160 lab=VSS}
T {starving diode} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MQI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l162 lab=QIA}
C {lab_pin.sym} 1180 400 0 0 {name=l163 lab=RI}
C {lab_pin.sym} 1220 400 0 0 {name=l164 lab=VDD}
T {NOR pull-up} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MQI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l165 lab=QIA}
C {lab_pin.sym} 1520 430 0 0 {name=l166 lab=QI}
C {lab_pin.sym} 1480 400 0 0 {name=l167 lab=QBI}
C {lab_pin.sym} 1520 400 0 0 {name=l168 lab=VDD}
T {NOR pull-up} 1540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MQI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l169 lab=QI}
C {lab_pin.sym} 1820 430 0 0 {name=l170 lab=QT}
C {lab_pin.sym} 1780 400 0 0 {name=l171 lab=RI}
C {lab_pin.sym} 1820 400 0 0 {name=l172 lab=VSS}
T {NOR pull-down} 1840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MQI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l173 lab=QI}
C {lab_pin.sym} 320 630 0 0 {name=l174 lab=QT}
C {lab_pin.sym} 280 600 0 0 {name=l175 lab=QBI}
C {lab_pin.sym} 320 600 0 0 {name=l176 lab=VSS}
T {NOR pull-down} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MQI5 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l177 lab=QT}
C {lab_pin.sym} 620 630 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l179 lab=NB}
C {lab_pin.sym} 620 600 0 0 {name=l180 lab=VSS}
T {40 x starving: 20 uA peak} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MQBI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 920 630 0 0 {name=l182 lab=QBIA}
C {lab_pin.sym} 880 600 0 0 {name=l183 lab=SI}
C {lab_pin.sym} 920 600 0 0 {name=l184 lab=VDD}
T {NOR pull-up} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MQBI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l185 lab=QBIA}
C {lab_pin.sym} 1220 630 0 0 {name=l186 lab=QBI}
C {lab_pin.sym} 1180 600 0 0 {name=l187 lab=QI}
C {lab_pin.sym} 1220 600 0 0 {name=l188 lab=VDD}
T {NOR pull-up} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MQBI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l189 lab=QBI}
C {lab_pin.sym} 1520 630 0 0 {name=l190 lab=QBT}
C {lab_pin.sym} 1480 600 0 0 {name=l191 lab=SI}
C {lab_pin.sym} 1520 600 0 0 {name=l192 lab=VSS}
T {NOR pull-down} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MQBI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l193 lab=QBI}
C {lab_pin.sym} 1820 630 0 0 {name=l194 lab=QBT}
C {lab_pin.sym} 1780 600 0 0 {name=l195 lab=QI}
C {lab_pin.sym} 1820 600 0 0 {name=l196 lab=VSS}
T {NOR pull-down} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MQBI5 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l197 lab=QBT}
C {lab_pin.sym} 320 830 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l199 lab=NB}
C {lab_pin.sym} 320 800 0 0 {name=l200 lab=VSS}
T {40 x starving: 20 uA peak} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MD0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 620 830 0 0 {name=l202 lab=D1}
C {lab_pin.sym} 580 800 0 0 {name=l203 lab=QI}
C {lab_pin.sym} 620 800 0 0 {name=l204 lab=VDD}
T {reset delay, minimum L} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MD0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l205 lab=D1}
C {lab_pin.sym} 920 830 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 880 800 0 0 {name=l207 lab=QI}
C {lab_pin.sym} 920 800 0 0 {name=l208 lab=VSS}
T {reset delay, minimum L} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MD1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1220 830 0 0 {name=l210 lab=D2}
C {lab_pin.sym} 1180 800 0 0 {name=l211 lab=D1}
C {lab_pin.sym} 1220 800 0 0 {name=l212 lab=VDD}
T {reset delay, minimum L} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l213 lab=D2}
C {lab_pin.sym} 1520 830 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l215 lab=D1}
C {lab_pin.sym} 1520 800 0 0 {name=l216 lab=VSS}
T {reset delay, minimum L} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MD2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1820 830 0 0 {name=l218 lab=D3}
C {lab_pin.sym} 1780 800 0 0 {name=l219 lab=D2}
C {lab_pin.sym} 1820 800 0 0 {name=l220 lab=VDD}
T {restore edge} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MD2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l221 lab=D3}
C {lab_pin.sym} 320 1030 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 280 1000 0 0 {name=l223 lab=D2}
C {lab_pin.sym} 320 1000 0 0 {name=l224 lab=VSS}
T {restore edge} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MD3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 620 1030 0 0 {name=l226 lab=Q}
C {lab_pin.sym} 580 1000 0 0 {name=l227 lab=D3}
C {lab_pin.sym} 620 1000 0 0 {name=l228 lab=VDD}
T {Q driver, 15 fF} 640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MD3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l229 lab=Q}
C {lab_pin.sym} 920 1030 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 880 1000 0 0 {name=l231 lab=D3}
C {lab_pin.sym} 920 1000 0 0 {name=l232 lab=VSS}
T {Q driver, 15 fF} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MD4P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l234 lab=QN}
C {lab_pin.sym} 1180 1000 0 0 {name=l235 lab=Q}
C {lab_pin.sym} 1220 1000 0 0 {name=l236 lab=VDD}
T {QN driver, 15 fF} 1240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MD4N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l237 lab=QN}
C {lab_pin.sym} 1520 1030 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1480 1000 0 0 {name=l239 lab=Q}
C {lab_pin.sym} 1520 1000 0 0 {name=l240 lab=VSS}
T {QN driver, 15 fF} 1540 990 0 0 0.2 0.2 {}
