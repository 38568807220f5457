v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_vsel.sch  M4 gate selector} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=VSEL}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=VG}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=VGS}
C {opin.sym} 0 -200 0 0 {name=p6 lab=G4}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=XI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 0 0 0 {name=l101 lab=VSEL}
C {lab_pin.sym} 240 0 0 1 {name=l102 lab=vselb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=MNA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l103 lab=VG}
C {lab_pin.sym} 480 30 0 0 {name=l104 lab=G4}
C {lab_pin.sym} 440 0 0 0 {name=l105 lab=vselb}
C {lab_pin.sym} 480 0 0 0 {name=l106 lab=VSS}
T {M4 on VG with vsel low} 500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MPA L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l107 lab=VG}
C {lab_pin.sym} 740 30 0 0 {name=l108 lab=G4}
C {lab_pin.sym} 700 0 0 0 {name=l109 lab=VSEL}
C {lab_pin.sym} 740 0 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 0 {name=MNB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l111 lab=VGS}
C {lab_pin.sym} 1000 30 0 0 {name=l112 lab=G4}
C {lab_pin.sym} 960 0 0 0 {name=l113 lab=VSEL}
C {lab_pin.sym} 1000 0 0 0 {name=l114 lab=VSS}
T {M4 on VGS with vsel high} 1020 -10 0 0 0.2 0.2 {}
T {lvt and wide: standard devices all but open passing 0.94 V from 1.62 V at sf, -40 C} 1020 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPB L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l115 lab=VGS}
C {lab_pin.sym} 220 230 0 0 {name=l116 lab=G4}
C {lab_pin.sym} 180 200 0 0 {name=l117 lab=vselb}
C {lab_pin.sym} 220 200 0 0 {name=l118 lab=VDD}
