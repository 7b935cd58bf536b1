* spur bench, pump ripple: PFD, pump, filter and comparators in lock
*------------------------------------------------------------------------------
* spur.sp  VCTRL ripple in lock for N = 10 to 18
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param ratio=10 skew=0 period=20n
.param control_start={0.64*vdd}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xpfd ref feedback up up_b down down_b in_window vdd 0 pfd
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0 charge_pump
* the pump's output current is read through vmeter
vmeter vctrl vctrl_filter 0
xloop_filter vctrl_filter r_select0 r_select1 precharge vdd 0 loop_filter
xwindow_comparator vctrl v_high v_dac strobe enable i_comparator above_high above_dac vdd 0 window_comparator
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* next stages: the vco on VCTRL, running in band 5, and its output buffer
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
* divider clock input, estimated from its input inverter's gates
cdivider clk_div 0 5f
* logic inputs, estimated
cin_window  in_window  0 5f
cabove_high above_high 0 5f
cabove_dac  above_dac  0 5f

* VCTRL starts mid-window for every N, since the ripple hardly depends on it;
* one ring node starts low, off the ring's metastable point
.ic v(vctrl)={control_start} v(vctrl_filter)={control_start} v(xloop_filter.c1_top)={control_start}
.ic v(xvco.xring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* Ratio bits and filter setting follow N. The DAC holds the code captured at
* lock (tap 8, just below VCTRL), and strobe is low as in lock.
vsupply    vdd 0 dc {vdd}
venable    enable_source 0 dc {vdd}
renable    enable_source enable 1k
vprecharge precharge_source 0 dc 0
rprecharge precharge_source precharge 1k
vstrobe    strobe_source 0 dc 0
rstrobe    strobe_source strobe 1k
vratio0    ratio0_source 0 dc {vdd*(ratio - 2*floor(ratio/2))}
rratio0    ratio0_source ratio0 1k
vratio1    ratio1_source 0 dc {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
rratio1    ratio1_source ratio1 1k
vratio2    ratio2_source 0 dc {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
rratio2    ratio2_source ratio2 1k
vratio3    ratio3_source 0 dc {vdd*(floor(ratio/8) - 2*floor(ratio/16))}
rratio3    ratio3_source ratio3 1k
vratio4    ratio4_source 0 dc {vdd*floor(ratio/16)}
rratio4    ratio4_source ratio4 1k
vselect0   select0_source 0 dc {vdd*((ratio >= 12 && ratio < 14) || ratio >= 16 ? 1 : 0)}
rselect0   select0_source r_select0 1k
vselect1   select1_source 0 dc {vdd*(ratio >= 14 ? 1 : 0)}
rselect1   select1_source r_select1 1k
vdac0      dac0_source 0 dc 0
rdac0      dac0_source dac0 1k
vdac1      dac1_source 0 dc 0
rdac1      dac1_source dac1 1k
vdac2      dac2_source 0 dc 0
rdac2      dac2_source dac2 1k
vdac3      dac3_source 0 dc {vdd}
rdac3      dac3_source dac3 1k
* band 5 (101), near 900 MHz mid-window at tt
vband0     band0_source 0 dc {vdd}
rband0     band0_source band0 1k
vband1     band1_source 0 dc 0
rband1     band1_source band1 1k
vband2     band2_source 0 dc {vdd}
rband2     band2_source band2 1k
* Timestep grid, bench only: a breakpoint every 40 ps from 0.2 ns before to
* 1.2 ns after each reference edge. Without it the steps that cross the pump
* pulses leave 0.15 fC of numerical error in the net charge of a cycle.
vgrid grid 0 pwl(0 0 4.80n 0 4.84n 1 4.88n 0 4.92n 1 4.96n 0 5.00n 1 5.04n 0 5.08n 1
+ 5.12n 0 5.16n 1 5.20n 0 5.24n 1 5.28n 0 5.32n 1 5.36n 0 5.40n 1
+ 5.44n 0 5.48n 1 5.52n 0 5.56n 1 5.60n 0 5.64n 1 5.68n 0 5.72n 1
+ 5.76n 0 5.80n 1 5.84n 0 5.88n 1 5.92n 0 5.96n 1 6.00n 0 6.04n 1
+ 6.08n 0 6.12n 1 6.16n 0 6.20n 1
+ 20n 0) r=0
rgrid grid 0 1k
* reference and divider output, 100 ps edges through 100 ohm
vref       ref_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
rref       ref_source ref 100
vfeedback  feedback_source 0 pulse(0 {vdd} {5n+skew} 100p 100p {period/2-100p} {period})
rfeedback  feedback_source feedback 100

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* For each N a run at zero skew measures the net charge of one cycle, and a
* second run moves the feedback edge by the static phase offset that cancels
* it, as the loop holds it in lock. Each run settles for one cycle from the
* first edge and records the next, from the middle of one reference cycle to
* the middle of the next.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
let offset = 0
foreach n 10 11 12 13 14 15 16 17 18
  alterparam ratio = $n
  alterparam skew = 0
  reset
  tran 10p 46n 0 200p
  let running = integ(i(vmeter))
  meas tran charge_start find running at=25n
  meas tran charge_stop find running at=45n
  let offset = (charge_start - charge_stop) / ($n * 0.9e-6)
  alterparam skew = $&offset
  reset
  tran 10p 46n 0 200p
  meas tran window_flag find v(in_window) at=44n
  wrdata spur_n{$n}.dat v(vctrl) i(vmeter) v(vdd)
  echo "skew_n$n = $&offset"
  echo "in_window_n$n = $&window_flag"
end
.endc
.end
