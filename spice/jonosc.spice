* ------------------------------------------------------------------------------
* jonosc.spice  Thermal monitor top level with wire loads
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Each block's wires are lumped to VSS here, never inside the leaf, so the
* leaf netlists stay clean for LVS. Delete a block's instance once it is drawn.

.subckt jonosc_ref_wires PB PC VSS
Cpb  PB  VSS  6f
Cpc  PC  VSS  6f
.ends jonosc_ref_wires

.subckt jonosc_core_wires R S VD VG C1 C2 VSS
Cr   R   VSS  2f
Cs   S   VSS  2f
Cvd  VD  VSS  3f
Cvg  VG  VSS  3f
Cc1  C1  VSS  3f
Cc2  C2  VSS  3f
.ends jonosc_core_wires

.subckt jonosc_latch_wires Q QN VSS
Cq   Q   VSS  5f
Cqn  QN  VSS  5f
.ends jonosc_latch_wires

.subckt jonosc_buf_wires OUT VSS
Cout OUT VSS  2f
.ends jonosc_buf_wires

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------

.subckt jonosc VDD VSS OUT
xref         VDD VSS PB PC                         jonosc_ref
xref_wires   PB PC VSS                             jonosc_ref_wires
xcore        VDD VSS PB PC Q QN R S VD VG C1 C2    jonosc_core
xcore_wires  R S VD VG C1 C2 VSS                   jonosc_core_wires
xlatch       VDD VSS PB PC R S Q QN                jonosc_latch
xlatch_wires Q QN VSS                              jonosc_latch_wires
xbuf         VDD VSS Q OUT                         jonosc_buf
xbuf_wires   OUT VSS                               jonosc_buf_wires
.ends jonosc
