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

* The supply path sits beside the core. Its wires to M2S and to M4's gate
* are the short ones, and the tap runs from the divider at the cell's edge.
.subckt jonosc_supply_wires TAP VSX VGS G4 VSS
Ctap TAP VSS  8f
Cvsx VSX VSS  4f
Cvgs VGS VSS  4f
Cg4  G4  VSS  4f
.ends jonosc_supply_wires

* The chop lines run from the divider beside the buffer to the reference's
* four switches.
.subckt jonosc_chop_wires CH CHB VSS
Cch  CH  VSS  5f
Cchb CHB VSS  5f
.ends jonosc_chop_wires

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------

.subckt jonosc VDD VSS OUT SEN VSEL
xref         VDD VSS PB PC CH CHB                  jonosc_ref
xref_wires   PB PC VSS                             jonosc_ref_wires
xcore        VDD VSS PB PC Q QN R S VD VG C1 C2 G4 VGS VSX  jonosc_core
xlatch       VDD VSS PB PC R S Q QN                jonosc_latch
xlatch_wires Q QN VSS                              jonosc_latch_wires
xbuf         VDD VSS Q OUT                         jonosc_buf
xbuf_wires   OUT VSS                               jonosc_buf_wires
xchop        VDD VSS OUT CH CHB                    jonosc_chop
xchop_wires  CH CHB VSS                            jonosc_chop_wires
xdiv         VDD VSS SEN TAP                       jonosc_vdiv
xsbuf        VDD VSS PB PC SEN TAP VSX VGS         jonosc_sbuf
xvsel        VDD VSS VSEL VG VGS G4                jonosc_vsel
xsup_wires   TAP VSX VGS G4 VSS                    jonosc_supply_wires
.ends jonosc

* ------------------------------------------------------------------------------
* Top level in one static chop state
* ------------------------------------------------------------------------------

* The same instances without the divider, with the chop lines as ports, for
* the whole-circuit points that hold one chop state. The divider's flops
* cost more than half of such a point's time, and between swaps they only
* hold CH and CHB at the rails. tests/netlist.test checks that the two tops
* keep the same instances.
.subckt jonosc_static VDD VSS OUT SEN VSEL CH CHB
xref         VDD VSS PB PC CH CHB                  jonosc_ref
xref_wires   PB PC VSS                             jonosc_ref_wires
xcore        VDD VSS PB PC Q QN R S VD VG C1 C2 G4 VGS VSX  jonosc_core
xlatch       VDD VSS PB PC R S Q QN                jonosc_latch
xlatch_wires Q QN VSS                              jonosc_latch_wires
xbuf         VDD VSS Q OUT                         jonosc_buf
xbuf_wires   OUT VSS                               jonosc_buf_wires
xchop_wires  CH CHB VSS                            jonosc_chop_wires
xdiv         VDD VSS SEN TAP                       jonosc_vdiv
xsbuf        VDD VSS PB PC SEN TAP VSX VGS         jonosc_sbuf
xvsel        VDD VSS VSEL VG VGS G4                jonosc_vsel
xsup_wires   TAP VSX VGS G4 VSS                    jonosc_supply_wires
.ends jonosc_static
