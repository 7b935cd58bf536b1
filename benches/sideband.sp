* sideband bench: 25 mV 20 MHz supply tone at 900 MHz
*------------------------------------------------------------------------------
* sideband.sp  supply-tone sideband at clk_out
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f

xloop_filter vctrl r_select0 r_select1 precharge vdd 0 loop_filter

xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* pump, comparator and ladder bias inputs, diode voltage at 10 uA
rpump_load       i_pump 0 60k
rcomparator_load i_comparator 0 60k
rbuffer_load     i_buffer 0 60k

* Starts each run from a defined ring edge
.ic v(xvco.xring.ring_a)=0

* Second buffer from clean VREG-level inputs, for its own delay sensitivity
xclean_buffer clean_osc clean_osc_b clean_vreg enable clk_clean clean_div vdd 0 output_buffer
cclean_fabric  clk_clean 0 200f
cclean_divider clean_div 0 10f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply     vdd 0 dc {vdd} sin({vdd} 0.025 20meg 0)
* pump output impedance, estimated
vcontrol    control_source 0 dc {0.64 * vdd}
rcontrol    control_source vctrl 1meg

* Logic inputs ride on the rippled supply as the PLL's own logic does
renable     vdd enable 1k
rband0      band0_source band0 1k
vband0      band0_source 0 dc 0
rband1      band1_source band1 1k
vband1      band1_source 0 dc 0
rband2      band2_source band2 1k
vband2      band2_source 0 dc 0
* filter setting for N = 16 to 18, no precharge
rselect0    vdd r_select0 1k
rselect1    vdd r_select1 1k
rprecharge  precharge 0 1k

* Clean 900 MHz drive of the second buffer, 30 ps edges
vclean_vreg clean_vreg_source 0 dc 1.15
rclean_vreg clean_vreg_source clean_vreg 1
vclean      clean_source 0 pulse(0 1.15 0 30p 30p 525.6p 1.1111n)
rclean      clean_source clean_osc 100
vclean_b    clean_b_source 0 pulse(1.15 0 0 30p 30p 525.6p 1.1111n)
rclean_b    clean_b_source clean_osc_b 100

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Band and VCTRL are found for 900 MHz first: band 4 at mid-window gives the
* band, two secant steps on ln f against ln VCTRL give VCTRL. The final run
* settles 100 ns and keeps four tone periods.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
let supply = @vsupply[dc]
let target = 900e6
let control = 0.64 * supply
let band = 4
let slope = 2
let measured = 0
let last_measured = 0
let last_control = 0

* frequency of band 4 at mid-window
alter vband2 dc = supply
alter vcontrol dc = control
tran 10p 50n 15n 10p
meas tran probe_start when v(clk_out)=$&supply/2 rise=2
meas tran probe_stop when v(clk_out)=$&supply/2 rise=12
let measured = 10 / (probe_stop - probe_start)
let band = 4 + floor(ln(target / measured) / ln(1.2) + 0.5)
if band < 0
  let band = 0
end
if band > 7
  let band = 7
end
alter vband0 dc = supply * (band - 2 * floor(band / 2))
alter vband1 dc = supply * (floor(band / 2) - 2 * floor(band / 4))
alter vband2 dc = supply * floor(band / 4)
if band ne 4
  tran 10p 50n 15n 10p
  meas tran probe_start when v(clk_out)=$&supply/2 rise=2
  meas tran probe_stop when v(clk_out)=$&supply/2 rise=12
  let measured = 10 / (probe_stop - probe_start)
end

* two secant steps in VCTRL
foreach attempt 1 2
  let last_control = control
  let last_measured = measured
  let control = control * (target / measured) ^ (1 / slope)
  alter vcontrol dc = control
  tran 10p 50n 15n 10p
  meas tran probe_start when v(clk_out)=$&supply/2 rise=2
  meas tran probe_stop when v(clk_out)=$&supply/2 rise=12
  let measured = 10 / (probe_stop - probe_start)
  let slope = ln(measured / last_measured) / ln(control / last_control)
  if slope < 0.5
    let slope = 0.5
  end
end

echo "band = $&band"
echo "vctrl_v = $&control"
tran 10p 300n 100n 11p
wrdata sideband.dat v(clk_out) v(clk_clean) v(vdd)
.endc
.end
