*------------------------------------------------------------------------------
* didfabricpll.spice  PLL level above the nine leaf cells
*------------------------------------------------------------------------------
* The codes and controls are driven by pll_control (rtl/pll_control.sv):
* each port here is the logic's port of the same name, bit i of a bus as
* name followed by i (ratio[4:0] to ratio4 ... ratio0), and in_window,
* above_high, above_dac and feedback return to it. locked opens the gate on
* clk_out. The analog benches drive the codes from sources in the logic's
* supply through 1 kohm, as its flip-flops would.
* The leaves come from the schematic netlists (cells.spice in a bench folder).
.subckt didfabricpll ref clk_out vreg in_window above_high above_dac feedback
+ ratio0 ratio1 ratio2 ratio3 ratio4 band0 band1 band2 r_select0 r_select1
+ dac0 dac1 dac2 dac3 enable precharge strobe reset_b locked vdd vss
* reference path
xpfd ref feedback reset_b up up_b down down_b in_window vdd vss pfd
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd vss
+ charge_pump
xloop_filter vctrl r_select0 r_select1 precharge vdd vss loop_filter
* oscillator and output
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd vss vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd vss output_buffer
xdivider clk_div ratio0 ratio1 ratio2 ratio3 ratio4 reset_b feedback vdd vss divider
* bias, window and precharge
xbias enable i_pump i_regulator i_comparator i_buffer vdd vss bias
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd vss ladder_dac
xwindow_comparator vctrl v_high v_dac strobe enable i_comparator above_high above_dac vdd vss
+ window_comparator
.ends didfabricpll
