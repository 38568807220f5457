* ------------------------------------------------------------------------------
* jonosc_control.spice  Counter-side drive of sen and vsel
* ------------------------------------------------------------------------------

* The counter drives sen and vsel from its own flops, so each bench feeds
* them through a kit buffer from a source at its input: the pins see a
* cell's output impedance and edges, never an ideal source.
.subckt jonosc_control VDD VSS SENIN VSELIN SEN VSEL
xsen   SENIN  VSS VSS VDD VDD SEN   sky130_fd_sc_hd__buf_2
xvsel  VSELIN VSS VSS VDD VDD VSEL  sky130_fd_sc_hd__buf_2
Csen   SEN    VSS 10f
Cvsel  VSEL   VSS 10f
.ends jonosc_control
