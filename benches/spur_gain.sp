* spur bench, ring gain: eight bands swept across the window
*------------------------------------------------------------------------------
* spur_gain.sp  ring frequency against VCTRL in every band
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
* divider clock input, estimated from its input inverter's gates
cdivider clk_div 0 5f
* other bias outputs into diode loads at about 10 uA
rpump_load       i_pump       0 60k
rcomparator_load i_comparator 0 60k
rbuffer_load     i_buffer     0 60k
* filter C2 as seen by VCTRL
cfilter vctrl 0 1.5p

* The operating point holds one ring node low, so the ring starts from an
* edge and not from its metastable point.
.ic v(xvco.xring.ring_a)=0 v(vctrl)={0.55*vdd}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* Each band gets 40 ns: 4 ns to settle, then a 36 ns ramp of VCTRL from 0.55
* to 0.73 VDD, upward in even bands and downward in odd ones so that the
* regulator never has to slew back.
vsupply  vdd 0 dc {vdd}
venable  enable_source 0 dc {vdd}
renable  enable_source enable 1k
* locked high, so clk_out runs: pll_control is not in this deck
rlocked  enable_source locked 1k
vband0   band0_source 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0 120n 0 120.1n {vdd}
+                           160n {vdd} 160.1n 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0 280n 0 280.1n {vdd})
rband0   band0_source band0 1k
vband1   band1_source 0 pwl(0 0 80n 0 80.1n {vdd} 160n {vdd} 160.1n 0 240n 0 240.1n {vdd})
rband1   band1_source band1 1k
vband2   band2_source 0 pwl(0 0 160n 0 160.1n {vdd})
rband2   band2_source band2 1k
vcontrol control_source 0 pwl(0 {0.55*vdd} 4n {0.55*vdd} 40n {0.73*vdd} 44n {0.73*vdd} 80n {0.55*vdd}
+                             84n {0.55*vdd} 120n {0.73*vdd} 124n {0.73*vdd} 160n {0.55*vdd}
+                             164n {0.55*vdd} 200n {0.73*vdd} 204n {0.73*vdd} 240n {0.55*vdd}
+                             244n {0.55*vdd} 280n {0.73*vdd} 284n {0.73*vdd} 320n {0.55*vdd})
rcontrol control_source vctrl 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* At most 40 ps a step, 28 steps a cycle at 900 MHz. The gain is a difference
* of frequencies: against 30 ps steps it moved by at most 2.3% at tt, which
* moved the spur of an N by at most 0.21 dB and the worst by 0.06 dB, and the
* band chosen for each N not at all; 20 ns bands missed 500 MHz at tt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* KLU: 10% less CPU than the default solver (doc/ci_time.md, 3.6)
option klu
tran 30p 320n 0 40p
wrdata spur_gain.dat v(osc) v(vctrl) v(vdd)
.endc
.end
