# Loop bench: band probe too short for the slow corner

At ss_hot the first band probe found too few clk_out edges and its measure failed, so no band was chosen.
A 30 ns probe timed edges 3 to 15, which needs 500 MHz, while band 5 at tap 5 runs well below that at ss_hot.
The probes now run 40 ns and time edges 3 to 11, which holds down to 275 MHz.
