v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_ref.sch  self-biased current reference} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {opin.sym} 0 -260 0 0 {name=p3 lab=PB}
C {opin.sym} 0 -240 0 0 {name=p4 lab=PC}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=tail1}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {mirror unit, branch 1} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MC1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=tail1}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VDD}
T {unit cascode} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=tail2}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {mirror unit, branch 2} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MC2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=tail2}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=sense}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
T {unit cascode} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=emit8}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=VSS}
T {common-gate diode, lvt for headroom} 1280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=emit1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {matches MN1} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MP6 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1780 30 0 0 {name=l27 lab=tail6}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=VDD}
T {quarter unit} 1800 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=MC6 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l29 lab=tail6}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=PC}
C {lab_pin.sym} 2040 30 0 0 {name=l31 lab=PB}
C {lab_pin.sym} 2040 0 0 0 {name=l32 lab=VDD}
T {quarter cascode} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=PB}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=sense}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=emit1}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=VSS}
T {PB shift, into 1-unit node} 240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=MN8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l37 lab=PB}
C {lab_pin.sym} 440 200 0 0 {name=l38 lab=sense}
C {lab_pin.sym} 480 230 0 0 {name=l39 lab=emit8}
C {lab_pin.sym} 480 200 0 0 {name=l40 lab=VSS}
T {PB shift, into 8-unit node} 500 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 720 200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l41 lab=emit1}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 740 230 0 0 {name=l43 lab=VSS}
T {1 unit} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 980 200 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l44 lab=diode8}
C {lab_pin.sym} 960 200 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1000 230 0 0 {name=l46 lab=VSS}
T {8 units: VT ln 8} 1020 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1240 200 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l47 lab=diode8}
C {lab_pin.sym} 1220 200 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1260 230 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1500 200 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l50 lab=diode8}
C {lab_pin.sym} 1480 200 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 230 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1760 200 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l53 lab=diode8}
C {lab_pin.sym} 1740 200 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1780 230 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2020 200 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 170 0 0 {name=l56 lab=diode8}
C {lab_pin.sym} 2000 200 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2040 230 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 400 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l59 lab=diode8}
C {lab_pin.sym} 180 400 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 220 430 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 460 400 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l62 lab=diode8}
C {lab_pin.sym} 440 400 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 480 430 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 720 400 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l65 lab=diode8}
C {lab_pin.sym} 700 400 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 740 430 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 370 0 0 {name=l68 lab=emit8}
C {lab_pin.sym} 980 430 0 0 {name=l69 lab=diode8}
C {lab_pin.sym} 960 400 0 0 {name=l70 lab=VSS}
T {PTAT share, VT ln 8} 1020 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 400 0 0 {name=R2 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 370 0 0 {name=l71 lab=emit1}
C {lab_pin.sym} 1240 430 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l73 lab=VSS}
T {CTAT share, sets tilt} 1280 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=R3 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l74 lab=emit8}
C {lab_pin.sym} 1500 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l76 lab=VSS}
T {matches R2} 1540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MP3 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1740 400 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 1780 430 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 1780 400 0 0 {name=l80 lab=VDD}
T {eighth unit} 1800 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MN3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 370 0 0 {name=l81 lab=nbias}
C {lab_pin.sym} 2000 400 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 2040 430 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2040 400 0 0 {name=l84 lab=VSS}
T {sink reference} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l85 lab=PC}
C {lab_pin.sym} 180 600 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 220 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l88 lab=VSS}
T {cascode bias sink} 240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=MP4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 440 600 0 0 {name=l90 lab=PC}
C {lab_pin.sym} 480 630 0 0 {name=l91 lab=PC}
C {lab_pin.sym} 480 600 0 0 {name=l92 lab=VDD}
T {weak diode: mirror VDS margin} 500 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MN5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 700 600 0 0 {name=l94 lab=PB}
C {lab_pin.sym} 740 630 0 0 {name=l95 lab=sense}
C {lab_pin.sym} 740 600 0 0 {name=l96 lab=VSS}
T {start-up, off once PB falls} 760 590 0 0 0.2 0.2 {}
