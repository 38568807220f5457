v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_core.sch  diode threshold, comparator and ramps} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=PB}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=PC}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=Q}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=QN}
C {opin.sym} 0 -180 0 0 {name=p7 lab=R}
C {opin.sym} 0 -160 0 0 {name=p8 lab=S}
C {opin.sym} 0 -140 0 0 {name=p9 lab=VD}
C {opin.sym} 0 -120 0 0 {name=p10 lab=VG}
C {opin.sym} 0 -100 0 0 {name=p11 lab=C1}
C {opin.sym} 0 -80 0 0 {name=p12 lab=C2}
C {ipin.sym} 0 -60 0 0 {name=p13 lab=G4}
C {opin.sym} 0 -40 0 0 {name=p14 lab=VGS}
C {ipin.sym} 0 -20 0 0 {name=p15 lab=VSX}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=sense1}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=PB}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {sense unit, same W and L as the reference's} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=sense2}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {sense unit} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=sense1}
C {lab_pin.sym} 220 230 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 180 200 0 0 {name=l11 lab=PC}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=VDD}
T {low RON, since PC leaves it in triode at ss_cold} 240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MP4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l13 lab=sense2}
C {lab_pin.sym} 440 230 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 400 200 0 0 {name=l15 lab=PC}
C {lab_pin.sym} 440 200 0 0 {name=l16 lab=VDD}
T {cascode} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M2 L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=VG}
C {lab_pin.sym} 220 430 0 0 {name=l18 lab=VD}
C {lab_pin.sym} 180 400 0 0 {name=l19 lab=VG}
C {lab_pin.sym} 220 400 0 0 {name=l20 lab=VSS}
T {short and wide for low VGS, two fingers halve the R and S junction} 240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 400 0 0 {name=M3 L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l21 lab=R}
C {lab_pin.sym} 440 430 0 0 {name=l22 lab=C1}
C {lab_pin.sym} 400 400 0 0 {name=l23 lab=VG}
C {lab_pin.sym} 440 400 0 0 {name=l24 lab=VSS}
T {matches M2} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 400 0 0 {name=M4 L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l25 lab=S}
C {lab_pin.sym} 660 430 0 0 {name=l26 lab=C2}
C {lab_pin.sym} 620 400 0 0 {name=l27 lab=G4}
C {lab_pin.sym} 660 400 0 0 {name=l28 lab=VSS}
T {matches M2} 680 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 400 0 0 {name=M2S L=0.35 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 370 0 0 {name=l121 lab=VGS}
C {lab_pin.sym} 880 430 0 0 {name=l122 lab=VSX}
C {lab_pin.sym} 840 400 0 0 {name=l123 lab=VGS}
C {lab_pin.sym} 880 400 0 0 {name=l124 lab=VSS}
T {supply-phase diode on VSX, matches M2} 900 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 600 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l29 lab=VD}
C {lab_pin.sym} 180 600 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 220 630 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 420 600 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l32 lab=VD}
C {lab_pin.sym} 400 600 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 440 630 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 640 600 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l35 lab=VD}
C {lab_pin.sym} 620 600 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 660 630 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 860 600 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l38 lab=VD}
C {lab_pin.sym} 840 600 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 880 630 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1080 600 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l538 lab=VD}
C {lab_pin.sym} 1060 600 0 0 {name=l539 lab=VSS}
C {lab_pin.sym} 1100 630 0 0 {name=l540 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1300 600 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l638 lab=VD}
C {lab_pin.sym} 1280 600 0 0 {name=l639 lab=VSS}
C {lab_pin.sym} 1320 630 0 0 {name=l640 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1520 600 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 570 0 0 {name=l738 lab=VD}
C {lab_pin.sym} 1500 600 0 0 {name=l739 lab=VSS}
C {lab_pin.sym} 1540 630 0 0 {name=l740 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1740 600 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l838 lab=VD}
C {lab_pin.sym} 1720 600 0 0 {name=l839 lab=VSS}
C {lab_pin.sym} 1760 630 0 0 {name=l840 lab=VSS}
T {8 units: VD at 2 uA, lowered for headroom} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l42 lab=charge1_1}
C {lab_pin.sym} 180 800 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 220 800 0 0 {name=l44 lab=VDD}
T {charge unit, same W and L as the reference's} 240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MP7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l45 lab=charge1_1}
C {lab_pin.sym} 220 1030 0 0 {name=l46 lab=charge1}
C {lab_pin.sym} 180 1000 0 0 {name=l47 lab=PC}
C {lab_pin.sym} 220 1000 0 0 {name=l48 lab=VDD}
T {cascode} 240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MP6 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 440 830 0 0 {name=l50 lab=charge1_2}
C {lab_pin.sym} 400 800 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 440 800 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=MP8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l53 lab=charge1_2}
C {lab_pin.sym} 440 1030 0 0 {name=l54 lab=charge1}
C {lab_pin.sym} 400 1000 0 0 {name=l55 lab=PC}
C {lab_pin.sym} 440 1000 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1000 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 970 0 0 {name=l57 lab=charge1}
C {lab_pin.sym} 660 1030 0 0 {name=l58 lab=R}
C {lab_pin.sym} 620 1000 0 0 {name=l59 lab=QN}
C {lab_pin.sym} 660 1000 0 0 {name=l60 lab=VDD}
T {lvt: a standard VT source sits at 1.2 V and crushes the cascode at 1.62 V} 680 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1000 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 970 0 0 {name=l61 lab=charge1}
C {lab_pin.sym} 880 1030 0 0 {name=l62 lab=dump1}
C {lab_pin.sym} 840 1000 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 880 1000 0 0 {name=l64 lab=VDD}
T {steer to dump} 900 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1200 0 0 {name=MD1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1170 0 0 {name=l65 lab=dump1}
C {lab_pin.sym} 880 1230 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 840 1200 0 0 {name=l67 lab=dump1}
C {lab_pin.sym} 880 1200 0 0 {name=l68 lab=VSS}
T {dump load} 900 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MP9 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 220 1430 0 0 {name=l70 lab=charge2_1}
C {lab_pin.sym} 180 1400 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 220 1400 0 0 {name=l72 lab=VDD}
T {charge unit} 240 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MP11 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l73 lab=charge2_1}
C {lab_pin.sym} 220 1630 0 0 {name=l74 lab=charge2}
C {lab_pin.sym} 180 1600 0 0 {name=l75 lab=PC}
C {lab_pin.sym} 220 1600 0 0 {name=l76 lab=VDD}
T {cascode} 240 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MP10 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 440 1430 0 0 {name=l78 lab=charge2_2}
C {lab_pin.sym} 400 1400 0 0 {name=l79 lab=PB}
C {lab_pin.sym} 440 1400 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MP12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1570 0 0 {name=l81 lab=charge2_2}
C {lab_pin.sym} 440 1630 0 0 {name=l82 lab=charge2}
C {lab_pin.sym} 400 1600 0 0 {name=l83 lab=PC}
C {lab_pin.sym} 440 1600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1600 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1570 0 0 {name=l85 lab=charge2}
C {lab_pin.sym} 660 1630 0 0 {name=l86 lab=S}
C {lab_pin.sym} 620 1600 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 660 1600 0 0 {name=l88 lab=VDD}
T {steer to ramp} 680 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 1600 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1570 0 0 {name=l89 lab=charge2}
C {lab_pin.sym} 880 1630 0 0 {name=l90 lab=dump2}
C {lab_pin.sym} 840 1600 0 0 {name=l91 lab=QN}
C {lab_pin.sym} 880 1600 0 0 {name=l92 lab=VDD}
T {steer to dump} 900 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1800 0 0 {name=MD2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1770 0 0 {name=l93 lab=dump2}
C {lab_pin.sym} 880 1830 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 840 1800 0 0 {name=l95 lab=dump2}
C {lab_pin.sym} 880 1800 0 0 {name=l96 lab=VSS}
T {dump load} 900 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2000 0 0 {name=C1 model=cap_mim_m3_1 W=13.75 L=13.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l97 lab=C1}
C {lab_pin.sym} 200 2030 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2000 0 0 {name=C2 model=cap_mim_m3_1 W=13.75 L=13.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l99 lab=C1}
C {lab_pin.sym} 420 2030 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2000 0 0 {name=C3 model=cap_mim_m3_1 W=13.75 L=13.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1970 0 0 {name=l101 lab=C2}
C {lab_pin.sym} 640 2030 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 2000 0 0 {name=C4 model=cap_mim_m3_1 W=13.75 L=13.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 1970 0 0 {name=l103 lab=C2}
C {lab_pin.sym} 860 2030 0 0 {name=l104 lab=VSS}
T {two units per ramp, sized on the extracted core since Magic adds fringe and wiring} 240 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MR1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l105 lab=C1}
C {lab_pin.sym} 220 2230 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 180 2200 0 0 {name=l107 lab=QN}
C {lab_pin.sym} 220 2200 0 0 {name=l108 lab=VSS}
T {reset, narrow since its release charge tracks VDD} 240 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2170 0 0 {name=l109 lab=R}
C {lab_pin.sym} 440 2230 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 400 2200 0 0 {name=l111 lab=QN}
C {lab_pin.sym} 440 2200 0 0 {name=l112 lab=VSS}
T {reset} 460 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2200 0 0 {name=MR3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2170 0 0 {name=l113 lab=C2}
C {lab_pin.sym} 660 2230 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 620 2200 0 0 {name=l115 lab=Q}
C {lab_pin.sym} 660 2200 0 0 {name=l116 lab=VSS}
T {reset} 680 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 2200 0 0 {name=MR4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2170 0 0 {name=l117 lab=S}
C {lab_pin.sym} 880 2230 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 840 2200 0 0 {name=l119 lab=Q}
C {lab_pin.sym} 880 2200 0 0 {name=l120 lab=VSS}
T {reset} 900 2190 0 0 0.2 0.2 {}
