* ------------------------------------------------------------------------------
* jonosc_load.spice  Output load of the benches
* ------------------------------------------------------------------------------

* The D pin of the counter's first flop, taken as a minimum kit inverter
* input, plus 10 fF of wire. Its supply current is the counter's and is
* drawn from VDD like the rest, which overstates the analog current slightly.
.subckt jonosc_load VDD OUT
XMN  out_y OUT 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP  out_y OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Cwire OUT 0 10f
.ends jonosc_load
