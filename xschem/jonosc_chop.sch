v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jonosc_chop.sch  chop clock: divide-by-16 of the output} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=CK}
C {opin.sym} 0 -240 0 0 {name=p4 lab=CH}
C {opin.sym} 0 -220 0 0 {name=p5 lab=CHB}
T {A ripple counter of four toggle stages: CH changes after every 8th rising edge of CK, so each state holds for 8 periods} 0 -160 0 0 0.25 0.25 {}
T {and any 16 consecutive periods hold 8 in each. Static kit flops (dfrbp_1, the smallest with both outputs): the last stage} 0 -140 0 0 0.25 0.25 {}
T {holds each state for 8 periods, about 7 us at ss_cold, where a dynamic stage would leak at 125 C. Reset is tied off: any} 0 -120 0 0 0.25 0.25 {}
T {start state chops the same. Q and Q_N of the last stage drive the reference's switches directly (4 gates, 2 um each).} 0 -100 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrbp_1.sym} 200 0 0 0 {name=x0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 110 -20 0 0 {name=l0a lab=CK}
C {lab_pin.sym} 110 0 0 0 {name=l0b lab=qn0}
C {lab_pin.sym} 110 20 0 0 {name=l0c lab=VDD}
C {lab_pin.sym} 290 -20 0 1 {name=l0d lab=q0}
C {lab_pin.sym} 290 0 0 1 {name=l0e lab=qn0}
T {first stage on the buffered output, outside the oscillation loop} 110 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 600 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 510 -20 0 0 {name=l1a lab=qn0}
C {lab_pin.sym} 510 0 0 0 {name=l1b lab=qn1}
C {lab_pin.sym} 510 20 0 0 {name=l1c lab=VDD}
C {lab_pin.sym} 690 -20 0 1 {name=l1d lab=q1}
C {lab_pin.sym} 690 0 0 1 {name=l1e lab=qn1}
T {toggles on each fall of q0} 510 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1000 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 910 -20 0 0 {name=l2a lab=qn1}
C {lab_pin.sym} 910 0 0 0 {name=l2b lab=qn2}
C {lab_pin.sym} 910 20 0 0 {name=l2c lab=VDD}
C {lab_pin.sym} 1090 -20 0 1 {name=l2d lab=q2}
C {lab_pin.sym} 1090 0 0 1 {name=l2e lab=qn2}
T {toggles on each fall of q1} 910 60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 1400 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1310 -20 0 0 {name=l3a lab=qn2}
C {lab_pin.sym} 1310 0 0 0 {name=l3b lab=CHB}
C {lab_pin.sym} 1310 20 0 0 {name=l3c lab=VDD}
C {lab_pin.sym} 1490 -20 0 1 {name=l3d lab=CH}
C {lab_pin.sym} 1490 0 0 1 {name=l3e lab=CHB}
T {last stage: CH and CHB, complementary within one inverter delay} 1310 60 0 0 0.2 0.2 {}
