# Output buffer: non-overlap logic too slow at 1.2 GHz

A first split driver made its non-overlap from a NOR and a NAND of the ring signal and a two-inverter delay in the VREG domain, and at ss_hot the NMOS driver's gate pulse was cut short, so clk_out floated at 0.55 V for part of each cycle.
Four VREG gates with 0.35 um PMOS took about 500 ps, most of a period, so the windows for the two drivers shrank to nothing.
The driver gates now come from three plain VREG stages, the NMOS driver one stage behind the level shifter's input, which leaves a short overlap that the level shifter ends within one gate delay.
