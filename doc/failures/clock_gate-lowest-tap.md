# Clock gate bench: no clk_out at the lowest tap at ss_hot

With VREG at the lowest DAC tap (0.80 V) and a clean 990 MHz clock at ss_hot, clk_out stayed low through all 24 openings of the gate (bench clock_gate, commit 1d83068), while gate_open opened and closed every time.
The buffer's VREG stages swing only 0.11 to 0.49 V at that VREG and rate, with or without the gate, and the ring itself runs near 180 MHz there, so the case tests the buffer beyond its use and not the gate.
The bench now sets VREG to DAC taps 5 and 9, between which pll_control accepts a band and can hold locked high; with the lowest and highest taps at tt the gate's margin was 27 and 180 ps.
