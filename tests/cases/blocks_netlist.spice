* Hand-written extracted-style netlist for the device look-up tests
.subckt other VDD Q R
X0 R Q VDD VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.5
.ends

.subckt jonosc_core VDD VSS Q QN R S
X0 charge1 QN R VDD sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 w=1 l=0.5
X1 R QN charge1b VDD sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.5
X2 R QN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.5
X3 S Q charge2 VDD sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.5
C0 R VSS 2.1f
.ends
