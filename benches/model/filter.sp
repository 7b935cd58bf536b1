* model bench, loop filter impedance and resistor noise per setting
*------------------------------------------------------------------------------
* filter.sp  loop filter admittance and noise in four settings
*------------------------------------------------------------------------------
* Two copies of the filter are measured at once: one alone, for the block's
* own R, C1, C2 and resistor noise, and one with every block that hangs on
* VCTRL in lock (pump, vco, comparators, ladder buffer), whose capacitance
* adds to C2 as the loop sees it. Test sources hold both at filter_vctrl,
* mid-window for the model bench and the lock voltage for the loop bench,
* since the pass gates' share of R follows VCTRL (3% over 115 mV at ff_cold).
.include header.spice
.include cells.spice
.include point.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param select0 = 0
.param select1 = 0

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* filter alone; hsense turns its current into a voltage for .noise
xalone alone r_select0 r_select1 precharge vdd 0 loop_filter
valone alone 0 dc {filter_vctrl} ac 1
hsense sense 0 valone 1

* filter in lock
xloop_filter vctrl r_select0 r_select1 precharge vdd 0 loop_filter
vlock        vctrl 0 dc {filter_vctrl} ac 1
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0
+ charge_pump
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xwindow_comparator vctrl v_high v_dac strobe enable i_comparator above_high above_dac vdd 0
+ window_comparator
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* next stages of the vco and comparators, estimated
cosc        osc        0 10f
cosc_b      osc_b      0 10f
cabove_high above_high 0 5f
cabove_dac  above_dac  0 5f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply    vdd 0 dc {vdd}
vselect0   select0_source 0 dc {vdd * select0}
rselect0   select0_source r_select0 1k
vselect1   select1_source 0 dc {vdd * select1}
rselect1   select1_source r_select1 1k
rprecharge precharge 0 1k
renable    vdd enable 1k
* PFD outputs idle, N = 18, band 4, no strobe, DAC at tap 8
rup        up 0 1k
rup_b      vdd up_b 1k
rdown      down 0 1k
rdown_b    vdd down_b 1k
rratio0    ratio0 0 1k
rratio1    vdd ratio1 1k
rratio2    ratio2 0 1k
rratio3    ratio3 0 1k
rratio4    vdd ratio4 1k
rband0     band0 0 1k
rband1     band1 0 1k
rband2     vdd band2 1k
rstrobe    strobe 0 1k
rdac0      dac0 0 1k
rdac1      dac1 0 1k
rdac2      dac2 0 1k
rdac3      vdd dac3 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Admittances into both filters, then the noise current that the filter
* alone drives into its held node, in A/rtHz as v(sense)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let bit0 = 0
let bit1 = 0
foreach setting 0 1 2 3
  let bit0 = $setting - 2 * floor($setting / 2)
  let bit1 = floor($setting / 2)
  alterparam select0 = $&bit0
  alterparam select1 = $&bit1
  reset
  ac dec 20 1k 1g
  let alone_real = real(-i(valone))
  let alone_imag = imag(-i(valone))
  let lock_real  = real(-i(vlock))
  let lock_imag  = imag(-i(vlock))
  wrdata filter_admittance{$setting}.dat alone_real alone_imag lock_real lock_imag
  noise v(sense) valone dec 10 1k 1g
  setplot previous
  wrdata filter_noise{$setting}.dat onoise_spectrum
end
.endc
.end
