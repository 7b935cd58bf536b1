* wake bench: oscillator and divider figures for the behavioural settling run
*------------------------------------------------------------------------------
* wake_fit.sp  tuning, VREG lag and divider start of the kept band
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* The band kept from the last lock, as in wake.sp. Five VCTRL levels from
* tap 5 to tap 12, ratiometric to the supply; the second is tap 7, where the
* wake's precharge lands, and the divider is released there.
.param captured_band = 5
.param level1  = {0.570 * vdd}
.param level2  = {0.610 * vdd}
.param level3  = {0.640 * vdd}
.param level4  = {0.675 * vdd}
.param level5  = {0.710 * vdd}
.param dwell   = 36n
.param edge    = 1n
.param release = {dwell + 8n}
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
xdivider clk_div ratio0 ratio1 ratio2 ratio3 ratio4 reset_b feedback vdd 0 divider
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
cfabric clk_out 0 200f
* filter C2 of setting 3
cfilter vctrl 0 1.52p
* pfd input: the clock pin of its kit clock gate; the logic's input and wire,
* estimated
xpfd_input feedback vdd 0 0 vdd vdd pfd_gated sky130_fd_sc_hd__dlclkp_1
cfeedback_logic feedback 0 5f
* pump, comparator and ladder bias inputs, diode voltage at 10 uA
rpump_load       i_pump       0 60k
rcomparator_load i_comparator 0 60k
rbuffer_load     i_buffer     0 60k

* one ring node held low at the operating point, so the ring starts at once
.ic v(xvco.xring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vdd 0 dc {vdd}
venable  enable_source 0 dc {vdd}
renable  enable_source enable 1k
* locked high, so clk_out runs for the timing: pll_control is not in this deck
rlocked  enable_source locked 1k
vband0   band0_source 0 dc {vdd * bit(captured_band, 1)}
rband0   band0_source band0 1k
vband1   band1_source 0 dc {vdd * bit(captured_band, 2)}
rband1   band1_source band1 1k
vband2   band2_source 0 dc {vdd * bit(captured_band, 4)}
rband2   band2_source band2 1k
* N = 18 (10010)
rratio4  vdd ratio4 1k
rratio3  ratio3 0 1k
rratio2  ratio2 0 1k
rratio1  vdd ratio1 1k
rratio0  ratio0 0 1k
vreset   reset_source 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
rreset   reset_source reset_b 1k
vcontrol control_source 0 pwl(0 {level1} {dwell} {level1} {dwell + edge} {level2}
+   {2 * dwell} {level2} {2 * dwell + edge} {level3}
+   {3 * dwell} {level3} {3 * dwell + edge} {level4}
+   {4 * dwell} {level4} {4 * dwell + edge} {level5})
rcontrol control_source vctrl 100

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Each level settles for 24 ns and is timed over 8 clk_out cycles after that.
* VREG's lag is the time to 63% of its step from level 1 to level 2. The
* figures go to wake_fit.spice, which the settling and gate runs include;
* the tuning points are written as numbers, since ngspice's pwl takes no
* parameters.
.control
set num_threads=1
set noglob
option method=trap
let supply = @vsupply[dc]
let half_supply = supply / 2
let dwell = 36n
let start = 0
let control1 = 0
let frequency1 = 0
let control2 = 0
let frequency2 = 0
let control3 = 0
let frequency3 = 0
let control4 = 0
let frequency4 = 0
let control5 = 0
let frequency5 = 0
let vreg_before = 0
let vreg_after = 0
let vreg_mark = 0
let lag = 0
let first_cycles = 0
tran 20p 180n 0 20p
let start = 0 * dwell + 24n
meas tran level1_first when v(clk_out)=$&half_supply rise=1 td=$&start
meas tran level1_last when v(clk_out)=$&half_supply rise=9 td=$&start
meas tran level1_vctrl avg v(vctrl) from=$&start to=$&level1_last
let control1 = level1_vctrl
let frequency1 = 8 / (level1_last - level1_first)
echo "fit_vctrl1 = $&control1"
echo "fit_frequency1 = $&frequency1"
let start = 1 * dwell + 24n
meas tran level2_first when v(clk_out)=$&half_supply rise=1 td=$&start
meas tran level2_last when v(clk_out)=$&half_supply rise=9 td=$&start
meas tran level2_vctrl avg v(vctrl) from=$&start to=$&level2_last
let control2 = level2_vctrl
let frequency2 = 8 / (level2_last - level2_first)
echo "fit_vctrl2 = $&control2"
echo "fit_frequency2 = $&frequency2"
let start = 2 * dwell + 24n
meas tran level3_first when v(clk_out)=$&half_supply rise=1 td=$&start
meas tran level3_last when v(clk_out)=$&half_supply rise=9 td=$&start
meas tran level3_vctrl avg v(vctrl) from=$&start to=$&level3_last
let control3 = level3_vctrl
let frequency3 = 8 / (level3_last - level3_first)
echo "fit_vctrl3 = $&control3"
echo "fit_frequency3 = $&frequency3"
let start = 3 * dwell + 24n
meas tran level4_first when v(clk_out)=$&half_supply rise=1 td=$&start
meas tran level4_last when v(clk_out)=$&half_supply rise=9 td=$&start
meas tran level4_vctrl avg v(vctrl) from=$&start to=$&level4_last
let control4 = level4_vctrl
let frequency4 = 8 / (level4_last - level4_first)
echo "fit_vctrl4 = $&control4"
echo "fit_frequency4 = $&frequency4"
let start = 4 * dwell + 24n
meas tran level5_first when v(clk_out)=$&half_supply rise=1 td=$&start
meas tran level5_last when v(clk_out)=$&half_supply rise=9 td=$&start
meas tran level5_vctrl avg v(vctrl) from=$&start to=$&level5_last
let control5 = level5_vctrl
let frequency5 = 8 / (level5_last - level5_first)
echo "fit_vctrl5 = $&control5"
echo "fit_frequency5 = $&frequency5"
meas tran vreg_one avg v(vreg) from=26n to=36n
meas tran vreg_two avg v(vreg) from=62n to=72n
let vreg_before = vreg_one
let vreg_after = vreg_two
let vreg_mark = vreg_before + 0.632 * (vreg_after - vreg_before)
meas tran vreg_crossed when v(vreg)=$&vreg_mark rise=1 td=36n
let lag = vreg_crossed - 36n - 0.5n
echo "fit_vreg_lag = $&lag"
* first feedback edge after the release, in clk_out cycles at level 2
meas tran released when v(reset_b)=$&half_supply rise=1
meas tran first_feedback when v(feedback)=$&half_supply rise=1 td=$&released
let first_cycles = (first_feedback - released) * frequency2
echo "fit_first_cycles = $&first_cycles"
echo "* behavioural oscillator and divider of the wake bench, from wake_fit.sp" > wake_fit.spice
echo ".func fitted_frequency(control) {pwl(control, $&control1, $&frequency1, $&control2, $&frequency2, $&control3, $&frequency3, $&control4, $&frequency4, $&control5, $&frequency5)}" >> wake_fit.spice
echo ".param fit_vreg_lag = $&lag" >> wake_fit.spice
echo ".param fit_first_cycles = $&first_cycles" >> wake_fit.spice
echo ".param fit_tap_frequency = $&frequency2" >> wake_fit.spice
set wr_singlescale
set wr_vecnames
wrdata wake_fit.dat v(clk_out) v(vctrl) v(vreg) v(feedback) v(reset_b) v(vdd)
.endc
.end
