# Output buffer: clk_out's low level at 38% at 990 MHz, ss, 1.71 V, -40 C

At the crossing ss, 1.71 V, -40 C, with VREG at DAC tap 5 (0.975 V) and a clean 990 MHz clock, every low level of clk_out was 38% of the period, 218 runts by the clock gate bench's measure (run outside CI at commit c66daef); at 900 MHz the narrowest level there was 46.2% and at the three corners 47.8% or more.
clk_out's fall comes through the VREG-level pull_down stage and MD1, which are slow at that VREG and temperature, so the high level stretches; the gate takes no part (its margin there was 147 ps).
Nothing was changed: the specification's clk_out reaches 900 MHz at most, and the case is recorded in the clock gate document.
