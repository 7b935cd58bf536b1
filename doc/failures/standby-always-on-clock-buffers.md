# Standby: clock buffers in front of the always-on sinks

Simulated on the stock flow's netlist after clock tree synthesis, pll_control drew 46.1 µA in standby at tt, nearly all of the macro's 49.4 µA, against the 10 µA stretch row (bench standby, commit 74f2038, flow netlist in the kit's cells in ngspice).
The flow's clock tree synthesis puts ten sky130_fd_sc_hd__clkbuf_16 between the reference port and the three cells that stay clocked: a root and a leaf for the clock gate, which it takes for a macro sink, and for the standby synchroniser a tree of its own behind four delay buffers from latency balancing, all switching at 50 MHz; the three sinks alone draw 1.1 µA.
Building the tree on gated_clock and feedback only (CTS_ARGS with -clk_nets) leaves the three sinks on the reference port and gave 1.14 µA, 4.79 µA for the macro with the pfd of 055d93d, with the flow's rows still met (scratch copy at 93898db); the setting is now in flow/config.mk, and bench standby gave 4.786 µA with it at commit e8f0e97 ("Standby", section 2.1).
