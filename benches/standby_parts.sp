* standby bench: supply current of each block of the macro in standby
*------------------------------------------------------------------------------
* standby_parts.sp  standby operating point, one supply a block
*------------------------------------------------------------------------------
* The leaves are wired exactly as in didfabricpll.spice, each from its own
* supply branch, so that the operating point splits the macro's standby
* current by block. The inputs are those of standby.sp, with ref low.
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* reference path
xpfd ref feedback reset_b up up_b down down_b in_window vdd_pfd 0 pfd
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd_charge_pump 0
+ charge_pump
xloop_filter vctrl r_select0 r_select1 precharge vdd_loop_filter 0 loop_filter
* oscillator and output
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd_vco 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd_output_buffer 0 output_buffer
xdivider clk_div ratio0 ratio1 ratio2 ratio3 ratio4 reset_b feedback vdd_divider 0 divider
* bias, window and precharge
xbias enable i_pump i_regulator i_comparator i_buffer vdd_bias 0 bias
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd_ladder_dac 0 ladder_dac
xwindow_comparator vctrl v_high v_dac strobe enable i_comparator above_high above_dac vdd_window_comparator 0
+ window_comparator

* loads as in standby.sp
cfabric     clk_out    0 200f
cin_window  in_window  0 3f
cfeedback   feedback   0 3f
cabove_high above_high 0 3f
cabove_dac  above_dac  0 3f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd}

* one ammeter a block
vpfd               vdd vdd_pfd               dc 0
vcharge_pump       vdd vdd_charge_pump       dc 0
vloop_filter       vdd vdd_loop_filter       dc 0
vvco               vdd vdd_vco               dc 0
voutput_buffer     vdd vdd_output_buffer     dc 0
vdivider           vdd vdd_divider           dc 0
vbias              vdd vdd_bias              dc 0
vladder_dac        vdd vdd_ladder_dac        dc 0
vwindow_comparator vdd vdd_window_comparator dc 0

* kept codes: N = 18 (10010), r_select 3, band 4, DAC code 7
vlogic     logic_high 0 dc {vdd}
rratio4    ratio4    logic_high 1k
rratio3    ratio3    0 1k
rratio2    ratio2    0 1k
rratio1    ratio1    logic_high 1k
rratio0    ratio0    0 1k
rselect1   r_select1 logic_high 1k
rselect0   r_select0 logic_high 1k
rband2     band2     logic_high 1k
rband1     band1     0 1k
rband0     band0     0 1k
rdac3      dac3      0 1k
rdac2      dac2      logic_high 1k
rdac1      dac1      logic_high 1k
rdac0      dac0      logic_high 1k

* standby controls
renable    enable    0 1k
rprecharge precharge 0 1k
rstrobe    strobe    0 1k
rreset     reset_b   0 1k
rlocked    locked    0 1k

* reference at its low level
rref ref 0 50

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Operating point and latches as in standby.sp, held for 20 ns. The ladder
* string's current is that of its top resistor (RTOP), which feeds the
* string, the filter capacitor and the mux wells.
.options noopiter savecurrents
.ic v(above_high)=0 v(above_dac)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 100p 20n
let ladder_string = -@r.xladder_dac.xrtop.rbody[i]
wrdata standby_parts.dat i(vpfd) i(vcharge_pump) i(vloop_filter) i(vvco) i(voutput_buffer)
+ i(vdivider) i(vbias) i(vladder_dac) i(vwindow_comparator) i(vsupply) i(vlogic) ladder_string
.endc
.end
