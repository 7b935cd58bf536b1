# Output buffer: delay tracking the fouled supply

A cross-coupled level shifter followed by three inverters into 200 fF moved clk_out by 130 to 260 ps per volt of VDD (tt to ss_hot, VREG = 1.2 V, 960 MHz), against 60 ps/V, and an AC-coupled self-biased inverter in front of the same chain gave 250 ps/V.
Every VDD stage after the level shifter is faster at higher VDD, so their delays add with one sign, and the 200 fF driver needs a taper of two or three such stages.
The pull-down of clk_out is now an LVT NMOS driven from the VREG domain, whose fixed current makes the fall later at higher VDD, while the PMOS driver behind a small level shifter makes the rise earlier; at VREG = 1.2 V and 900 MHz each edge now moves by 25 to 44 ps/V at tt, ss_hot and ff_cold, in opposite directions, and by at most 56 ps/V at 1.2 GHz.
