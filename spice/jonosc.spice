* ------------------------------------------------------------------------------
* jonosc.spice  Thermal monitor top level with wire loads
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Each block's wires are lumped to VSS here, never inside the leaf, so the
* leaf netlists stay clean for LVS. jonosc_core is drawn and simulated from
* its extracted netlist, so it has no wire-load instance.

.subckt jonosc_ref_wires PB PC VSS
Cpb  PB  VSS  6f
Cpc  PC  VSS  6f
.ends jonosc_ref_wires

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
xlatch       VDD VSS PB PC R S Q QN                jonosc_latch
xlatch_wires Q QN VSS                              jonosc_latch_wires
xbuf         VDD VSS Q OUT                         jonosc_buf
xbuf_wires   OUT VSS                               jonosc_buf_wires
.ends jonosc
