# Standby: the reference clock keeps the logic switching

The macro draws 132.7 µA in standby at tt against the 10 µA stretch row: the analog blocks 6.91 µA (2.96 µA static, nearly all the ladder string, and 3.95 µA of pfd flip-flops switching with ref) and pll_control 125.8 µA by the Liberty estimate (bench standby, tt, commit 1e136c2, extracted vco, other cells schematic).
ref keeps running in standby and pll_control has one clock domain, so all 98 flip-flops of its yosys mapping switch their clock pins at 50 MHz, 1.27 to 1.29 µA each by the typical Liberty, while the cells' leakage is only 1.1 nA; a scratch run of one sky130_fd_sc_hd__dfrtp_1 from the kit's SPICE netlist at 50 MHz drew 0.50 µA from VDD (clock pin charged from another supply) against the Liberty's 1.13 µA, so with the lower figure the macro would still draw about 72 µA.
No design change was made: the mend is a clock gate in pll_control that stops every flip-flop but the reset and standby synchronisers while the state is standby and no register write is pending, which changes the RTL, its reset test and its stock flow's clock tree, so it is not a cheap change here; by the same Liberty figures the four synchronisers would still take about 5 µA, so the row also needs ref stopped at the pfd in standby and the standby exit seen without the clock.
