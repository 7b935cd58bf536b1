* divider ratios 10 to 18 at 990 MHz
*------------------------------------------------------------------------------
* divider.sp  divider ratio count behind the output buffer
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

.param frequency = 990e6
.param period    = {1/frequency}
.param edge      = {0.25*period}
.param level     = 1.2
.param ratio     = 10
.param bit0      = {vdd*(ratio - 2*floor(ratio/2))}
.param bit1      = {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
.param bit2      = {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
.param bit3      = {vdd*(floor(ratio/8) - 2*floor(ratio/16))}
.param bit4      = {vdd*(floor(ratio/16) - 2*floor(ratio/32))}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xbuffer  osc osc_b vreg enable locked clk_out clk_div vdd_buffer 0 output_buffer
xdivider clk_div ratio0 ratio1 ratio2 ratio3 ratio4 reset_b feedback vdd_divider 0 divider
cfabric  clk_out 0 200f
* pfd input: the clock pin of its kit clock gate; the logic's input and wire,
* estimated
xpfd     feedback vdd_divider 0 0 vdd_divider vdd_divider pfd_gated sky130_fd_sc_hd__dlclkp_1
cfeedback_logic feedback 0 5f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* supplies ramp up from zero, so no operating point is solved
vbuffer    vdd_buffer  0 pwl(0 0 1n {vdd})
vdivider   vdd_divider 0 pwl(0 0 1n {vdd})
vregulated vreg        0 pwl(0 0 1n {level})

* ring outputs, complementary, trapezoidal edges of a quarter period
vosc     osc_source   0 pulse(0 {level} 0 {edge} {edge} {period/2 - edge} {period})
vosc_b   osc_b_source 0 pulse({level} 0 0 {edge} {edge} {period/2 - edge} {period})
rosc     osc_source   osc   500
rosc_b   osc_b_source osc_b 500

renable  vdd_buffer enable 1k
* locked high, so clk_out runs: pll_control is not in this deck
rlocked  vdd_buffer locked 1k
* reset held for five input cycles after the supplies are up
vreset   reset_source 0 pwl(0 0 6n 0 6.1n {vdd})
rreset   reset_source reset_b 1k
vratio0  ratio0 0 dc {bit0}
vratio1  ratio1 0 dc {bit1}
vratio2  ratio2 0 dc {bit2}
vratio3  ratio3 0 dc {bit3}
vratio4  ratio4 0 dc {bit4}

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.option method=trap
* KLU: 114 against 118 CPU s at tt, the same figures
.option klu
* 20 ps steps: 50 a cycle at 990 MHz
alterparam ratio=10
reset
tran 0.1n 72n 0 20p uic
wrdata divider_10.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)

alterparam ratio=11
reset
tran 0.1n 77n 0 20p uic
wrdata divider_11.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)

alterparam ratio=12
reset
tran 0.1n 81n 0 20p uic
wrdata divider_12.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)

alterparam ratio=13
reset
tran 0.1n 86n 0 20p uic
wrdata divider_13.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)

alterparam ratio=14
reset
tran 0.1n 91n 0 20p uic
wrdata divider_14.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)

alterparam ratio=15
reset
tran 0.1n 95n 0 20p uic
wrdata divider_15.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)

alterparam ratio=16
reset
tran 0.1n 100n 0 20p uic
wrdata divider_16.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)

alterparam ratio=17
reset
tran 0.1n 105n 0 20p uic
wrdata divider_17.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)

alterparam ratio=18
reset
tran 0.1n 109n 0 20p uic
wrdata divider_18.dat v(clk_div) v(feedback) v(reset_b) i(vbuffer) i(vdivider) i(vregulated)
.endc
.end
