* model bench, output buffer delay sensitivity to the supply
*------------------------------------------------------------------------------
* buffer.sp  clk_out edge shift from a supply tone
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include point.spice

.param frequency = 900e6
.param period    = {1 / frequency}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric  clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* Clean 900 MHz drive at the ring's VREG, with linear edges as long as the
* ring output's own (osc_edge, from isf.sp)
vsupply    vdd 0 dc {vdd} sin({vdd} 0.025 20meg 0)
vregulated vreg 0 dc {ring_vreg}
vosc       osc_source 0 pulse(0 {ring_vreg} 0 {osc_edge} {osc_edge} {period/2 - osc_edge} {period})
rosc       osc_source osc 100
vosc_b     osc_b_source 0 pulse({ring_vreg} 0 0 {osc_edge} {osc_edge} {period/2 - osc_edge} {period})
rosc_b     osc_b_source osc_b 100
renable    vdd enable 1k
* locked high, so clk_out runs as in lock: pll_control is not in this deck
rlocked    vdd locked 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Two whole tone periods after 5 ns, 10 ps steps
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 10p 106n 0 10p
wrdata buffer.dat v(clk_out) v(vdd)
.endc
.end
