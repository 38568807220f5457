v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_vdiv.sch  supply divider, tap at a quarter} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=SEN}
C {opin.sym} 0 -240 0 0 {name=p4 lab=TAP}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=bottom}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
T {12 equal units of 450 k: 5.4 Mohm, 0.37 uA at 1.98 V and tt} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=R2 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -30 0 0 {name=l4 lab=n2}
C {lab_pin.sym} 460 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=TAP}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=n2}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=VSS}
T {tap after 3 of 12 units: VDD / 4} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R4 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -30 0 0 {name=l10 lab=n4}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=TAP}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R5 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l13 lab=n5}
C {lab_pin.sym} 200 230 0 0 {name=l14 lab=n4}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=R6 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 170 0 0 {name=l16 lab=n6}
C {lab_pin.sym} 460 230 0 0 {name=l17 lab=n5}
C {lab_pin.sym} 440 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R7 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 0 {name=l19 lab=n7}
C {lab_pin.sym} 720 230 0 0 {name=l20 lab=n6}
C {lab_pin.sym} 700 200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R8 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 170 0 0 {name=l22 lab=n8}
C {lab_pin.sym} 980 230 0 0 {name=l23 lab=n7}
C {lab_pin.sym} 960 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R9 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l25 lab=n9}
C {lab_pin.sym} 200 430 0 0 {name=l26 lab=n8}
C {lab_pin.sym} 180 400 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=R10 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 0 0 {name=l28 lab=n10}
C {lab_pin.sym} 460 430 0 0 {name=l29 lab=n9}
C {lab_pin.sym} 440 400 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=R11 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 0 {name=l31 lab=n11}
C {lab_pin.sym} 720 430 0 0 {name=l32 lab=n10}
C {lab_pin.sym} 700 400 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=R12 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 370 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 980 430 0 0 {name=l35 lab=n11}
C {lab_pin.sym} 960 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MSW L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l37 lab=bottom}
C {lab_pin.sym} 220 630 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l39 lab=SEN}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=VSS}
T {string off with sen low, 1.3 k on, 0.02 % of the string} 240 590 0 0 0.2 0.2 {}
