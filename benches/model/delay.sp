* model bench, reference edge to pump current through PFD and pump
*------------------------------------------------------------------------------
* delay.sp  PFD and pump delay, and the pulse width in lock
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* Three reference cycles at N = 18: the feedback edge on time, then 1 ns
* late (up pumps), then 1 ns early (down pumps)
.param period = 20n
.param start  = 5n
.param skew   = 1n
.param control_start = {0.64 * vdd}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xpfd ref feedback reset_b up up_b down down_b in_window vdd 0 pfd
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0
+ charge_pump
* the pump's output current is read through vmeter
vmeter vctrl vctrl_filter 0
xloop_filter vctrl_filter r_select0 r_select1 precharge vdd 0 loop_filter
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* regulator input pair of the vco and the comparator inputs, estimated
cvctrl_load vctrl_filter 0 0.2p
* logic input, estimated
cin_window in_window 0 5f
* other bias outputs into diode loads at about 10 uA
rregulator_load  i_regulator  0 60k
rcomparator_load i_comparator 0 60k
rbuffer_load     i_buffer     0 60k

.ic v(vctrl)={control_start} v(vctrl_filter)={control_start} v(xloop_filter.c1_top)={control_start}
* The pump's well supply starts at VDD: once the pfd had its clock gates, the
* operating point without this hint put it at 4e8 V and the pump's output
* current at 450 uA.
.nodeset v(xcharge_pump.vdd_quiet)={vdd}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply    vdd 0 dc {vdd}
venable    enable_source 0 dc {vdd}
renable    enable_source enable 1k
* the divider runs, so reset_b is high: pll_control is not in this deck
rreset_b   enable_source reset_b 1k
* N = 18 and filter setting 3, no precharge
rratio0    ratio0 0 1k
rratio1    vdd ratio1 1k
rratio2    ratio2 0 1k
rratio3    ratio3 0 1k
rratio4    vdd ratio4 1k
rselect0   vdd r_select0 1k
rselect1   vdd r_select1 1k
rprecharge precharge 0 1k
* reference and divider output, 100 ps edges through 50 ohm
vref       ref_source 0 pulse(0 {vdd} {start} 100p 100p {period/2 - 100p} {period})
rref       ref_source ref 50
vfeedback  feedback_source 0 pwl(0 0 {start} 0 {start + 100p} {vdd}
+          {start + period/2} {vdd} {start + period/2 + 100p} 0
+          {start + period + skew} 0 {start + period + skew + 100p} {vdd}
+          {start + 1.5*period} {vdd} {start + 1.5*period + 100p} 0
+          {start + 2*period - skew} 0 {start + 2*period - skew + 100p} {vdd}
+          {start + 2.5*period} {vdd} {start + 2.5*period + 100p} 0)
rfeedback  feedback_source feedback 50

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Gear, since trapezoidal steps of more than 10 ps ring on the pump current
* after each switch edge; 40 ps steps keep the edges within 20 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 10p 50n 0 40p
wrdata delay.dat v(ref) v(feedback) v(up) v(down) i(vmeter) v(vdd)
.endc
.end
