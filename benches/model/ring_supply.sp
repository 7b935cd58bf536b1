* model bench, ring's direct supply sensitivity in one band
*------------------------------------------------------------------------------
* ring_supply.sp  clk_out frequency against VDD steps, VREG measured
*------------------------------------------------------------------------------
* The vco runs in band supply_band at supply_vcontrol, the VCTRL of
* 900 MHz, with its own regulator and every block on VCTRL as in lock. VDD
* steps between two levels, and VREG is written beside clk_out, so that the
* measurement takes the VREG path out with the tuning deck's gain and keeps
* the direct path through the band decoder's switch gates.
.include header.spice
.include cells.spice
.include point.spice

* VDD steps of 2 * supply_step, every half_period after the settling
.param supply_step = 0.025
.param settle      = 40n
.param half_period = 25n
.param edge        = 2n

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric  clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f

xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
xpfd ref feedback reset_b up up_b down down_b in_window vdd 0 pfd
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0
+ charge_pump
xloop_filter vctrl r_select0 r_select1 precharge vdd 0 loop_filter
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xwindow_comparator vctrl v_high v_dac strobe enable i_comparator above_high above_dac vdd 0
+ window_comparator
* logic inputs, estimated
cin_window  in_window  0 5f
cabove_high above_high 0 5f
cabove_dac  above_dac  0 5f

* one ring node held low at the operating point, so the ring starts at once
.ic v(xvco.xring.ring_a)=0
.nodeset v(vctrl)={supply_vcontrol}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* VDD low for the settling, then high and low in turn, two whole periods
vsupply    vdd 0 pwl(0 {vdd - supply_step} {settle} {vdd - supply_step}
+                    {settle + edge} {vdd + supply_step} {settle + half_period} {vdd + supply_step}
+                    {settle + half_period + edge} {vdd - supply_step} {settle + 2 * half_period} {vdd - supply_step}
+                    {settle + 2 * half_period + edge} {vdd + supply_step} {settle + 3 * half_period} {vdd + supply_step}
+                    {settle + 3 * half_period + edge} {vdd - supply_step} {settle + 4 * half_period} {vdd - supply_step})
* VCTRL's DC level only, through 1 Mohm, as in the regulator deck
vcontrol   control_source 0 dc {supply_vcontrol}
rcontrol   control_source vctrl 1meg
* logic inputs from the stepped supply through 1 kohm, as the IP's own logic
renable    vdd enable 1k
* in lock: the divider runs, so reset_b is high, and locked is high, so
* clk_out runs; pll_control is not in this deck
rreset_b   vdd reset_b 1k
rlocked    vdd locked 1k
eband0     band0_source 0 vdd 0 {supply_band - 2 * floor(supply_band / 2)}
rband0     band0_source band0 1k
eband1     band1_source 0 vdd 0 {floor(supply_band / 2) - 2 * floor(supply_band / 4)}
rband1     band1_source band1 1k
eband2     band2_source 0 vdd 0 {floor(supply_band / 4)}
rband2     band2_source band2 1k
* PFD idle between reference edges, as in lock
vref       ref_source 0 dc 0
rref       ref_source ref 50
vfeedback  feedback_source 0 dc 0
rfeedback  feedback_source feedback 50
* N = 18 and filter setting 3, no precharge, no strobe, DAC at tap 8
rratio0    ratio0 0 1k
rratio1    vdd ratio1 1k
rratio2    ratio2 0 1k
rratio3    ratio3 0 1k
rratio4    vdd ratio4 1k
rselect0   vdd r_select0 1k
rselect1   vdd r_select1 1k
rprecharge precharge 0 1k
rstrobe    strobe 0 1k
rdac0      dac0 0 1k
rdac1      dac1 0 1k
rdac2      dac2 0 1k
rdac3      vdd dac3 1k

* run length for the control block
vstop_reader stop_reader 0 dc {settle + 4 * half_period}

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* 50 steps a cycle at 900 MHz, as in the drift deck. KLU, since the many
* idle devices of the blocks on VCTRL make the matrix large: against the
* default solver it took 11% less CPU (standalone runs, tt, band 6).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
let stop = @vstop_reader[dc]
tran 22p $&stop 0 22p
wrdata ring_supply.dat v(clk_out) v(vdd) v(vreg) v(vctrl)
.endc
.end
