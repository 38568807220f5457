v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_sbuf.sch  tap buffer onto M2S's source, M2S bias} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=PB}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=PC}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=SEN}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=TAP}
C {iopin.sym} 0 -180 0 0 {name=p7 lab=VSX}
C {opin.sym} 0 -160 0 0 {name=p8 lab=VGS}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=XI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 0 0 0 {name=l41 lab=SEN}
C {lab_pin.sym} 240 0 0 1 {name=l42 lab=senb}
T {enable inverse} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MB1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 480 30 0 0 {name=l44 lab=bias1}
C {lab_pin.sym} 440 0 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 480 0 0 0 {name=l46 lab=VDD}
T {M2S bias: two sense units, as M2 gets} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MB2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 740 30 0 0 {name=l48 lab=bias2}
C {lab_pin.sym} 700 0 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 740 0 0 0 {name=l50 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MB3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l51 lab=bias1}
C {lab_pin.sym} 1000 30 0 0 {name=l52 lab=biasout}
C {lab_pin.sym} 960 0 0 0 {name=l53 lab=PC}
C {lab_pin.sym} 1000 0 0 0 {name=l54 lab=VDD}
T {cascodes as the core's} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MB4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l55 lab=bias2}
C {lab_pin.sym} 220 230 0 0 {name=l56 lab=biasout}
C {lab_pin.sym} 180 200 0 0 {name=l57 lab=PC}
C {lab_pin.sym} 220 200 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MB5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l59 lab=biasout}
C {lab_pin.sym} 480 230 0 0 {name=l60 lab=VGS}
C {lab_pin.sym} 440 200 0 0 {name=l61 lab=senb}
C {lab_pin.sym} 480 200 0 0 {name=l62 lab=VDD}
T {bias off with sen low} 500 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MT1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 740 230 0 0 {name=l64 lab=tail1}
C {lab_pin.sym} 700 200 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 740 200 0 0 {name=l66 lab=VDD}
T {tail: one mirror unit} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MT2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l67 lab=tail1}
C {lab_pin.sym} 1000 230 0 0 {name=l68 lab=tail2}
C {lab_pin.sym} 960 200 0 0 {name=l69 lab=PC}
C {lab_pin.sym} 1000 200 0 0 {name=l70 lab=VDD}
T {cascode} 1020 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MT3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l71 lab=tail2}
C {lab_pin.sym} 220 430 0 0 {name=l72 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l73 lab=senb}
C {lab_pin.sym} 220 400 0 0 {name=l74 lab=VDD}
T {tail off with sen low} 240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=MIA L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 480 430 0 0 {name=l76 lab=loada}
C {lab_pin.sym} 440 400 0 0 {name=l77 lab=VSX}
C {lab_pin.sym} 480 400 0 0 {name=l78 lab=VDD}
T {lvt pair: the tap sits at 0.405 V at 1.62 V} 500 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=MIB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 740 430 0 0 {name=l80 lab=drive}
C {lab_pin.sym} 700 400 0 0 {name=l81 lab=TAP}
C {lab_pin.sym} 740 400 0 0 {name=l82 lab=VDD}
T {long for offset, wide for gm} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MLA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l83 lab=loada}
C {lab_pin.sym} 1000 430 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 960 400 0 0 {name=l85 lab=loada}
C {lab_pin.sym} 1000 400 0 0 {name=l86 lab=VSS}
T {mirror load} 1020 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MLB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l87 lab=drive}
C {lab_pin.sym} 220 630 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l89 lab=loada}
C {lab_pin.sym} 220 600 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=MSK L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l91 lab=VSX}
C {lab_pin.sym} 480 630 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 440 600 0 0 {name=l93 lab=drive}
C {lab_pin.sym} 480 600 0 0 {name=l94 lab=VSS}
T {sinks M2S's current at the load's density, so no systematic offset} 500 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=CC model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l95 lab=drive}
C {lab_pin.sym} 720 630 0 0 {name=l96 lab=VSX}
T {Miller, about 0.4 pF: from VSX the M2S diode looks like a capacitor, a second slow pole} 760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l97 lab=drive}
C {lab_pin.sym} 1000 630 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 960 600 0 0 {name=l99 lab=senb}
C {lab_pin.sym} 1000 600 0 0 {name=l100 lab=VSS}
T {sink off with sen low} 1020 590 0 0 0.2 0.2 {}
