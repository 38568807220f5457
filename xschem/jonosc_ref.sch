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
C {ipin.sym} 0 -220 0 0 {name=p5 lab=CH}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=CHB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=mir1}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {unit, 4x area against the offset across R1} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MP2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=mir2}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VDD}
T {unit, matches MP1} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MC2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=tail2}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=PC}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=sense}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {hvt, 4x width: VDSAT near 80 mV at the PC bias, saturated at 1.62 V} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 0 {name=MN1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=emit8}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=emit8}
T {wide, body at source: 1.62 V at -40 C} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=MN2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=emit1}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=emit1}
T {matches MN1, offset 1 mV sigma} 1280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP6 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=tail6}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {full unit: PB pole above the crossing on the larger gates} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MC6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l25 lab=tail6}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=PC}
C {lab_pin.sym} 1780 30 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 1780 0 0 0 {name=l28 lab=VDD}
T {cascode at the unit density} 1800 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 0 0 0 {name=MN7 L=4 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 2040 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2040 0 0 0 {name=l32 lab=VSS}
T {thick oxide: VGS holds sense above VBE; W=0.84 keeps MC2 saturated at 1.62 V} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MN8 L=20 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 180 260 0 0 {name=l34 lab=sense}
C {lab_pin.sym} 220 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 260 0 0 {name=l36 lab=VSS}
T {compensation, 2.7 pF: 65 deg margin at tt} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 460 260 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l37 lab=emit1}
C {lab_pin.sym} 440 260 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 480 290 0 0 {name=l39 lab=VSS}
T {1 unit} 500 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 720 260 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l40 lab=diode8}
C {lab_pin.sym} 700 260 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 740 290 0 0 {name=l42 lab=VSS}
T {8 units: VT ln 8} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 980 260 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l43 lab=diode8}
C {lab_pin.sym} 960 260 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1000 290 0 0 {name=l45 lab=VSS}
T {of 8} 1020 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1240 260 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l46 lab=diode8}
C {lab_pin.sym} 1220 260 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1260 290 0 0 {name=l48 lab=VSS}
T {of 8} 1280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1500 260 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l49 lab=diode8}
C {lab_pin.sym} 1480 260 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1520 290 0 0 {name=l51 lab=VSS}
T {of 8} 1540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1760 260 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 0 {name=l52 lab=diode8}
C {lab_pin.sym} 1740 260 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1780 290 0 0 {name=l54 lab=VSS}
T {of 8} 1800 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2020 260 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 230 0 0 {name=l55 lab=diode8}
C {lab_pin.sym} 2000 260 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2040 290 0 0 {name=l57 lab=VSS}
T {of 8} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 520 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l58 lab=diode8}
C {lab_pin.sym} 180 520 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 220 550 0 0 {name=l60 lab=VSS}
T {of 8} 240 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 460 520 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l61 lab=diode8}
C {lab_pin.sym} 440 520 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 480 550 0 0 {name=l63 lab=VSS}
T {of 8} 500 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 520 0 0 {name=R1 W=0.35 L=88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 490 0 0 {name=l64 lab=emit8}
C {lab_pin.sym} 720 550 0 0 {name=l65 lab=diode8}
C {lab_pin.sym} 700 520 0 0 {name=l66 lab=VSS}
T {PTAT share: with R2 sets the tilt that cancels the period's own bow} 760 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 520 0 0 {name=R2 W=0.35 L=1660 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 490 0 0 {name=l67 lab=emit1}
C {lab_pin.sym} 980 550 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 960 520 0 0 {name=l69 lab=VSS}
T {CTAT share, 1660 um with R1 at 88 um: trimmed bow near 0 C at tt} 1020 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 520 0 0 {name=R3 W=0.35 L=1660 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 490 0 0 {name=l70 lab=emit8}
C {lab_pin.sym} 1240 550 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 520 0 0 {name=l72 lab=VSS}
T {matches R2} 1280 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 520 0 0 {name=MP3 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1480 520 0 0 {name=l74 lab=PB}
C {lab_pin.sym} 1520 550 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 1520 520 0 0 {name=l76 lab=VDD}
T {eighth of a unit width} 1540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 520 0 0 {name=MN3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 490 0 0 {name=l77 lab=nbias}
C {lab_pin.sym} 1740 520 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 1780 550 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1780 520 0 0 {name=l80 lab=VSS}
T {sink reference, 4x width with MN4} 1800 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 520 0 0 {name=MN4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 490 0 0 {name=l81 lab=PC}
C {lab_pin.sym} 2000 520 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 2040 550 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2040 520 0 0 {name=l84 lab=VSS}
T {cascode bias sink, wide: saturated at PC = 0.12 V} 2060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MP4 L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 180 780 0 0 {name=l86 lab=PC}
C {lab_pin.sym} 220 810 0 0 {name=l87 lab=PC}
C {lab_pin.sym} 220 780 0 0 {name=l88 lab=VDD}
T {weak diode: mirror VDS margin} 240 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 780 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 440 780 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 480 810 0 0 {name=l91 lab=bias1}
C {lab_pin.sym} 480 780 0 0 {name=l92 lab=VDD}
T {always-on bias, 12 x L=20 for 19 nA} 500 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 780 0 0 {name=MS2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l93 lab=bias1}
C {lab_pin.sym} 700 780 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 740 810 0 0 {name=l95 lab=bias2}
C {lab_pin.sym} 740 780 0 0 {name=l96 lab=VDD}
T {segment} 760 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 780 0 0 {name=MS3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 750 0 0 {name=l97 lab=bias2}
C {lab_pin.sym} 960 780 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1000 810 0 0 {name=l99 lab=bias3}
C {lab_pin.sym} 1000 780 0 0 {name=l100 lab=VDD}
T {segment} 1020 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 780 0 0 {name=MS4 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l101 lab=bias3}
C {lab_pin.sym} 1220 780 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1260 810 0 0 {name=l103 lab=bias4}
C {lab_pin.sym} 1260 780 0 0 {name=l104 lab=VDD}
T {segment} 1280 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 780 0 0 {name=MS5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l105 lab=bias4}
C {lab_pin.sym} 1480 780 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1520 810 0 0 {name=l107 lab=bias5}
C {lab_pin.sym} 1520 780 0 0 {name=l108 lab=VDD}
T {segment} 1540 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 780 0 0 {name=MS6 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l109 lab=bias5}
C {lab_pin.sym} 1740 780 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1780 810 0 0 {name=l111 lab=bias6}
C {lab_pin.sym} 1780 780 0 0 {name=l112 lab=VDD}
T {segment} 1800 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 780 0 0 {name=MS7 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 750 0 0 {name=l113 lab=bias6}
C {lab_pin.sym} 2000 780 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2040 810 0 0 {name=l115 lab=bias7}
C {lab_pin.sym} 2040 780 0 0 {name=l116 lab=VDD}
T {segment} 2060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1040 0 0 {name=MS8 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l117 lab=bias7}
C {lab_pin.sym} 180 1040 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 220 1070 0 0 {name=l119 lab=bias8}
C {lab_pin.sym} 220 1040 0 0 {name=l120 lab=VDD}
T {segment} 240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1040 0 0 {name=MS9 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l121 lab=bias8}
C {lab_pin.sym} 440 1040 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 480 1070 0 0 {name=l123 lab=bias9}
C {lab_pin.sym} 480 1040 0 0 {name=l124 lab=VDD}
T {segment} 500 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1040 0 0 {name=MS10 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l125 lab=bias9}
C {lab_pin.sym} 700 1040 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 740 1070 0 0 {name=l127 lab=bias10}
C {lab_pin.sym} 740 1040 0 0 {name=l128 lab=VDD}
T {segment} 760 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 1040 0 0 {name=MS11 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 1010 0 0 {name=l129 lab=bias10}
C {lab_pin.sym} 960 1040 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1000 1070 0 0 {name=l131 lab=bias11}
C {lab_pin.sym} 1000 1040 0 0 {name=l132 lab=VDD}
T {segment} 1020 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 1040 0 0 {name=MS12 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l133 lab=bias11}
C {lab_pin.sym} 1220 1040 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1260 1070 0 0 {name=l135 lab=detect}
C {lab_pin.sym} 1260 1040 0 0 {name=l136 lab=VDD}
T {segment} 1280 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1040 0 0 {name=MN5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l137 lab=detect}
C {lab_pin.sym} 1480 1040 0 0 {name=l138 lab=detect}
C {lab_pin.sym} 1520 1070 0 0 {name=l139 lab=thresh}
C {lab_pin.sym} 1520 1040 0 0 {name=l140 lab=VSS}
T {threshold shift, matches MN6} 1540 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1760 1040 0 0 {name=Q10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 0 {name=l141 lab=thresh}
C {lab_pin.sym} 1740 1040 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1780 1070 0 0 {name=l143 lab=VSS}
T {threshold diode at 19 nA} 1800 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1040 0 0 {name=MN6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 1010 0 0 {name=l144 lab=kick}
C {lab_pin.sym} 2000 1040 0 0 {name=l145 lab=detect}
C {lab_pin.sym} 2040 1070 0 0 {name=l146 lab=emit1}
C {lab_pin.sym} 2040 1040 0 0 {name=l147 lab=VSS}
T {on while emit1 is below thresh} 2060 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MP7 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 180 1300 0 0 {name=l149 lab=kick}
C {lab_pin.sym} 220 1330 0 0 {name=l150 lab=kick}
C {lab_pin.sym} 220 1300 0 0 {name=l151 lab=VDD}
T {injection mirror input} 240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1300 0 0 {name=MP8 L=1 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 440 1300 0 0 {name=l153 lab=kick}
C {lab_pin.sym} 480 1330 0 0 {name=l154 lab=sense}
C {lab_pin.sym} 480 1300 0 0 {name=l155 lab=VDD}
T {about 10 x MN6: at 20 x a mismatch sample at ff, -40 C rings for 26 us after start} 500 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MP9 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 700 1300 0 0 {name=l157 lab=PB}
C {lab_pin.sym} 740 1330 0 0 {name=l158 lab=kick}
C {lab_pin.sym} 740 1300 0 0 {name=l159 lab=VDD}
T {1/25 unit: outpulls MN6 leakage after start} 760 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l160 lab=detect}
C {lab_pin.sym} 980 1330 0 0 {name=l161 lab=VDD}
T {200 fF: lifts detect on fast ramps, where the string charges for 3 to 5 us} 1020 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 1300 0 0 {name=MC1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l162 lab=tail1}
C {lab_pin.sym} 1220 1300 0 0 {name=l163 lab=PC}
C {lab_pin.sym} 1260 1330 0 0 {name=l164 lab=gate}
C {lab_pin.sym} 1260 1300 0 0 {name=l165 lab=VDD}
T {twin of MC2: 2.5 times less VT spread than a standard W=1.5 device, whose shift moves MP1's current} 1280 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1560 0 0 {name=MX1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=lx1a lab=mir1}
C {lab_pin.sym} 180 1560 0 0 {name=lx1b lab=CH}
C {lab_pin.sym} 220 1590 0 0 {name=lx1c lab=tail1}
C {lab_pin.sym} 220 1560 0 0 {name=lx1d lab=VDD}
T {chop state A (CH low): MP1 into MC1; at the cascode source, where tail1 and tail2 sit within 1 mV, so a swap moves no node} 240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1560 0 0 {name=MX2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1530 0 0 {name=lx2a lab=mir2}
C {lab_pin.sym} 440 1560 0 0 {name=lx2b lab=CH}
C {lab_pin.sym} 480 1590 0 0 {name=lx2c lab=tail2}
C {lab_pin.sym} 480 1560 0 0 {name=lx2d lab=VDD}
T {chop state A: MP2 into MC2} 500 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1560 0 0 {name=MX3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=lx3a lab=mir1}
C {lab_pin.sym} 700 1560 0 0 {name=lx3b lab=CHB}
C {lab_pin.sym} 740 1590 0 0 {name=lx3c lab=tail2}
C {lab_pin.sym} 740 1560 0 0 {name=lx3d lab=VDD}
T {chop state B (CHB low): MP1 into MC2} 760 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1560 0 0 {name=MX4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1530 0 0 {name=lx4a lab=mir2}
C {lab_pin.sym} 960 1560 0 0 {name=lx4b lab=CHB}
C {lab_pin.sym} 1000 1590 0 0 {name=lx4c lab=tail1}
C {lab_pin.sym} 1000 1560 0 0 {name=lx4d lab=VDD}
T {chop state B: MP2 into MC1; 2 um wide, about 2 mV of MP VSD at 1 uA} 1020 1550 0 0 0.2 0.2 {}
