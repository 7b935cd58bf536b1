* clock gate bench: locked toggled at 48 phases of a 990 MHz clock
*------------------------------------------------------------------------------
* clock_gate.sp  clk_out gate against locked at every phase
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* The divider bench's clean ring outputs at 990 MHz, complementary, with
* edges of a quarter period. locked toggles every dwell, ten periods and
* 1/48 of one, so its 48 edges fall at 48 phases of the clock, 21 ps apart,
* rises and falls interleaved.
.param frequency = 990e6
.param period    = {1 / frequency}
.param edge      = {0.25 * period}
.param dwell     = {(10 + 1 / 48) * period}
.param first     = 10n
.param low_vreg  = {0.57 * vdd}
.param high_vreg = {0.65 * vdd}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* Two buffers with VREG at DAC taps 5 and 9, between which pll_control
* accepts a band and so can hold locked high: there the VREG stages ahead of
* the level shifter are slowest and fastest against the gate's clock, which
* comes from the vdd-level divider branch. At ss_hot band 7 reaches 974 MHz
* at tap 9, so 990 MHz is the fastest clock that the gate meets in lock.
xlow  low_osc  low_osc_b  low_vreg  enable locked clk_low  div_low  vdd 0 output_buffer
xhigh high_osc high_osc_b high_vreg enable locked clk_high div_high vdd 0 output_buffer
cfabric_low  clk_low  0 200f
cfabric_high clk_high 0 200f
* divider input, estimated
cdivider_low  div_low  0 10f
cdivider_high div_high 0 10f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply   vdd 0 dc {vdd}
vlow_vreg  low_vreg  0 dc {low_vreg}
vhigh_vreg high_vreg 0 dc {high_vreg}
vlow_osc    low_osc_source    0 pulse(0 {low_vreg} 0 {edge} {edge} {period/2 - edge} {period})
vlow_osc_b  low_osc_b_source  0 pulse({low_vreg} 0 0 {edge} {edge} {period/2 - edge} {period})
rlow_osc    low_osc_source    low_osc    500
rlow_osc_b  low_osc_b_source  low_osc_b  500
vhigh_osc   high_osc_source   0 pulse(0 {high_vreg} 0 {edge} {edge} {period/2 - edge} {period})
vhigh_osc_b high_osc_b_source 0 pulse({high_vreg} 0 0 {edge} {edge} {period/2 - edge} {period})
rhigh_osc   high_osc_source   high_osc   500
rhigh_osc_b high_osc_b_source high_osc_b 500

* pll_control's outputs as its flip-flops drive them, from the logic's supply
* through 1 kohm: enable from 3 ns; locked toggled 48 times from 10 ns; enable
* low again 5 ns after the last fall of locked, with the gate closed, as the
* logic drops enable only after locked
venable enable_source 0 pwl(0 0 3n 0 3.1n {vdd}
+ {first + 47 * dwell + 5n} {vdd} {first + 47 * dwell + 5.1n} 0)
renable enable_source enable 1k
vlocked locked_source 0 pulse(0 {vdd} {first} 100p 100p {dwell - 100p} {2 * dwell})
rlocked locked_source locked 1k
* the logic's output wire, estimated
clocked locked 0 10f

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* 20 ps steps, 50 a clock period; the run ends after enable falls, before a
* 49th edge of locked
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
let stop = 10n + 47 * (10 + 1 / 48) / 990e6 + 9n
tran 20p $&stop 0 20p
wrdata clock_gate.dat v(clk_low) v(clk_high) v(locked) v(enable) v(vdd)
+ v(xlow.gate_open) v(xlow.osc_buffered) v(xlow.locked_first) v(xlow.gate_clock_b)
+ v(xhigh.gate_open) v(xhigh.osc_buffered) v(xhigh.locked_first) v(xhigh.gate_clock_b)
.endc
.end
