* ------------------------------------------------------------------------------
* jonosc_load.spice  Output load of the whole-circuit benches
* ------------------------------------------------------------------------------

* The counter's synchronizer flop with its clock low, so its master latch is
* transparent and D sees the input gates and the pass gate behind them. The
* flop has its own supply port, so the counter's current stays out of the
* analog supply current.
.subckt jonosc_load VCOUNTER OUT
xflop  0 OUT VCOUNTER 0 0 VCOUNTER VCOUNTER flop_q  sky130_fd_sc_hd__dfrtp_1
cwire  OUT 0 10f
.ends jonosc_load
