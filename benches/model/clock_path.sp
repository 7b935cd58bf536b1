* model bench, output buffer delay and divider latency at 900 MHz
*------------------------------------------------------------------------------
* clock_path.sp  buffer delay and divider latency at N = 18
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include point.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param frequency = 900e6
.param period    = {1 / frequency}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
xdivider clk_div ratio0 ratio1 ratio2 ratio3 ratio4 reset_b feedback vdd 0 divider
* pfd input: the clock pin of its kit clock gate; the logic's input and wire,
* estimated
xpfd_input feedback vdd 0 0 vdd vdd pfd_gated sky130_fd_sc_hd__dlclkp_1
cfeedback_logic feedback 0 5f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply    vdd 0 dc {vdd}
* the ring's VREG at the lock point, and its complementary outputs with
* linear edges as long as its own (osc_edge, from isf.sp)
vregulated vreg 0 dc {ring_vreg}
vosc       osc_source 0 pulse(0 {ring_vreg} 0 {osc_edge} {osc_edge} {period/2 - osc_edge} {period})
rosc       osc_source osc 100
vosc_b     osc_b_source 0 pulse({ring_vreg} 0 0 {osc_edge} {osc_edge} {period/2 - osc_edge} {period})
rosc_b     osc_b_source osc_b 100
renable    vdd enable 1k
* locked high, so clk_out runs as in lock: pll_control is not in this deck
rlocked    vdd locked 1k
* reset released after three input cycles; N = 18
vreset     reset_source 0 pwl(0 0 3n 0 3.1n {vdd})
rreset     reset_source reset_b 1k
rratio0    ratio0 0 1k
rratio1    vdd ratio1 1k
rratio2    ratio2 0 1k
rratio3    ratio3 0 1k
rratio4    vdd ratio4 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* 10 ps steps, 110 steps a cycle, up to 2 ns past the first feedback edge,
* 18 input cycles after reset
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 10p 26.2n 0 10p
wrdata clock_path.dat v(osc) v(clk_out) v(clk_div) v(feedback) v(vdd) v(reset_b)
.endc
.end
