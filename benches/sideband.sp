* sideband bench: 50 mVpp 20 MHz supply tone at 900 MHz
*------------------------------------------------------------------------------
* sideband.sp  supply-tone sideband at clk_out
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f

* VCTRL as in lock: filter, pump with up and down inactive, DAC buffer off,
* comparators biased and not strobed
xloop_filter vctrl r_select0 r_select1 precharge vdd 0 loop_filter
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0
+ charge_pump
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xwindow_comparator vctrl v_high v_dac strobe enable i_comparator above_high above_dac vdd 0
+ window_comparator
* logic inputs, estimated
cabove_high above_high 0 5f
cabove_dac  above_dac  0 5f

xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias

* Starts each run from a defined ring edge
.ic v(xvco.xring.ring_a)=0

* Second buffer from clean VREG-level inputs, for its own delay sensitivity.
* Its enable and locked are nets of their own, as from separate logic
* outputs, so that they do not load the IP's nets.
xclean_buffer clean_osc clean_osc_b clean_vreg clean_enable clean_locked clk_clean clean_div vdd 0 output_buffer
cclean_fabric  clk_clean 0 200f
cclean_divider clean_div 0 10f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply     vdd 0 dc {vdd} sin({vdd} 0.025 20meg 0)
* The loop's DC action: VCTRL is held by 1 Mohm from a bench source, 200
* times the impedance of the VCTRL node at the tone, so the tone sees only the
* filter, the pump and their neighbours. The pump's own output is off.
vcontrol    control_source 0 dc {0.64 * vdd}
rcontrol    control_source vctrl 1meg

* Logic inputs ride on the rippled supply through 1 kohm, as the PLL's own
* logic drives them; a band bit is a pair of resistors whose values the
* analysis sets
renable     vdd enable 1k
* locked high, so clk_out runs as in lock: pll_control is not in this deck
rlocked     vdd locked 1k
rband0_high vdd band0 1e12
rband0_low  band0 0 1k
rband1_high vdd band1 1e12
rband1_low  band1 0 1k
rband2_high vdd band2 1e12
rband2_low  band2 0 1k
* filter and pump set for N = 18, no precharge, no pump pulse, no strobe
rselect0    vdd r_select0 1k
rselect1    vdd r_select1 1k
rprecharge  precharge 0 1k
rup         up 0 1k
rup_b       vdd up_b 1k
rdown       down 0 1k
rdown_b     vdd down_b 1k
rratio0     ratio0 0 1k
rratio1     vdd ratio1 1k
rratio2     ratio2 0 1k
rratio3     ratio3 0 1k
rratio4     vdd ratio4 1k
rstrobe     strobe 0 1k
* DAC holding code 8, as captured near VCTRL
rdac0       dac0 0 1k
rdac1       dac1 0 1k
rdac2       dac2 0 1k
rdac3       vdd dac3 1k

* Clean 900 MHz drive of the second buffer, 30 ps edges
vclean_vreg clean_vreg_source 0 dc 1.15
rclean_vreg clean_vreg_source clean_vreg 1
vclean      clean_source 0 pulse(0 1.15 0 30p 30p 525.6p 1.1111n)
rclean      clean_source clean_osc 100
vclean_b    clean_b_source 0 pulse(1.15 0 0 30p 30p 525.6p 1.1111n)
rclean_b    clean_b_source clean_osc_b 100
rclean_enable vdd clean_enable 1k
rclean_locked vdd clean_locked 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Band and VCTRL are found for 900 MHz first. Band 4 at mid-window gives the
* band, taking 1.2 as the ratio of adjacent bands; a band outside 0 to 7 is
* clamped and logged as band_clamped = 1, which fails the run. Three steps on
* ln f against ln VCTRL then give VCTRL, the last with the measured slope
* and taken by the final run.
* Every run keeps 20 ps steps, 55 a cycle, which reads the sideband within
* 0.05 dB of 11 ps steps; the final run settles 50 ns and keeps three tone
* periods. KLU halves the CPU time of the transient runs.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
let supply = @vsupply[dc]
let target = 900e6
let control = 0.64 * supply
let slope = 2
let measured = 0
let last_measured = 0
let last_control = 0

* frequency of band 4 at mid-window
alter rband2_high = 1e3
alter rband2_low = 1e12
alter vcontrol dc = control
* long enough for 12 cycles of band 4 at ss_hot, near 500 MHz
tran 20p 45n 12n 20p
meas tran probe_start when v(clk_out)=$&supply/2 rise=2
meas tran probe_stop when v(clk_out)=$&supply/2 rise=12
let measured = 10 / (probe_stop - probe_start)
echo "search_mhz = $&measured"
let wanted = 4 + floor(ln(target / measured) / ln(1.2) + 0.5)
let band = wanted
let clamped = 0
if band < 0
  let band = 0
  let clamped = 1
end
if band > 7
  let band = 7
  let clamped = 1
end
echo "band_wanted = $&wanted"
echo "band = $&band"
echo "band_clamped = $&clamped"
if clamped ne 0
  echo "band search clamped: band $&wanted wanted for 900 MHz, band $&band used"
end
let measured = measured * 1.2 ^ (band - 4)

* band bits from the supply or ground through 1 kohm
let bit0 = band - 2 * floor(band / 2)
let bit1 = floor(band / 2) - 2 * floor(band / 4)
let bit2 = floor(band / 4)
let high0 = 1e3 + (1 - bit0) * 1e12
let low0 = 1e3 + bit0 * 1e12
let high1 = 1e3 + (1 - bit1) * 1e12
let low1 = 1e3 + bit1 * 1e12
let high2 = 1e3 + (1 - bit2) * 1e12
let low2 = 1e3 + bit2 * 1e12
alter rband0_high = $&high0
alter rband0_low = $&low0
alter rband1_high = $&high1
alter rband1_low = $&low1
alter rband2_high = $&high2
alter rband2_low = $&low2

* two steps in VCTRL at the planned slope, then one at the measured slope
foreach attempt 1 2
  let last_control = control
  let last_measured = measured
  let control = control * (target / measured) ^ (1 / slope)
  alter vcontrol dc = control
  tran 20p 32n 12n 20p
  meas tran probe_start when v(clk_out)=$&supply/2 rise=2
  meas tran probe_stop when v(clk_out)=$&supply/2 rise=12
  let measured = 10 / (probe_stop - probe_start)
  if $attempt eq 2
    let slope = ln(measured / last_measured) / ln(control / last_control)
    if slope < 0.5
      let slope = 0.5
    end
  end
end
let control = control * (target / measured) ^ (1 / slope)
alter vcontrol dc = control
echo "search_slope = $&slope"

tran 20p 200n 50n 20p
meas tran vctrl_mean avg v(vctrl) from=50n to=200n
echo "vctrl_v = $&vctrl_mean"
wrdata sideband.dat v(clk_out) v(clk_clean) v(vdd)
.endc
.end
