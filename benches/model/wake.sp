* model bench, wake from standby: regulator start-up and precharge
*------------------------------------------------------------------------------
* wake.sp  VREG and VCTRL settling after enable, one DAC step apart
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include point.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric  clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f

xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xloop_filter vctrl r_select0 r_select1 precharge vdd 0 loop_filter
* pump amplifier and comparator inputs on VCTRL, estimated from gate area
cvctrl_load vctrl 0 0.6p
* comparator inputs on v_high and v_dac, estimated
chigh_load v_high 0 0.2p
cdac_load  v_dac  0 0.2p
* pump and comparator bias inputs, diode voltage at 10 uA
rpump_load       i_pump       0 60k
rcomparator_load i_comparator 0 60k

* Standby: VCTRL held on the filter one DAC step below the code that the
* logic reloads, VREG discharged
.ic v(vctrl)={precharge_start} v(xloop_filter.c1_top)={precharge_start}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* enable and precharge rise together at 2 ns, from the logic's supply
vsupply    vdd 0 dc {vdd}
vwake      wake_source 0 pwl(0 0 2n 0 2.1n {vdd})
renable    wake_source enable 1k
* locked stays low through a wake, as pll_control holds it until lock
rlocked    locked 0 1k
rprecharge wake_source precharge 1k
vband0     band0_source 0 dc {vdd * (band - 2 * floor(band / 2))}
rband0     band0_source band0 1k
vband1     band1_source 0 dc {vdd * (floor(band / 2) - 2 * floor(band / 4))}
rband1     band1_source band1 1k
vband2     band2_source 0 dc {vdd * floor(band / 4)}
rband2     band2_source band2 1k
vdac0      dac0_source 0 dc {vdd * (dac_code - 2 * floor(dac_code / 2))}
rdac0      dac0_source dac0 1k
vdac1      dac1_source 0 dc {vdd * (floor(dac_code / 2) - 2 * floor(dac_code / 4))}
rdac1      dac1_source dac1 1k
vdac2      dac2_source 0 dc {vdd * (floor(dac_code / 4) - 2 * floor(dac_code / 8))}
rdac2      dac2_source dac2 1k
vdac3      dac3_source 0 dc {vdd * floor(dac_code / 8)}
rdac3      dac3_source dac3 1k
* filter setting 3 (N = 16 to 18)
rselect0   vdd r_select0 1k
rselect1   vdd r_select1 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* 40 ps steps, about 28 a ring cycle: VREG and VCTRL are read as averages
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* KLU, as in the other transient decks (doc/ci_time.md, 3.6)
option klu
tran 40p 320n 0 40p
wrdata wake.dat v(vreg) v(vctrl) v(v_dac) v(enable) v(clk_out)
.endc
.end
