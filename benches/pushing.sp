* pushing bench: the ring's supply pushing that bypasses VREG
*------------------------------------------------------------------------------
* pushing.sp  vco supply pushing through paths other than VREG
*------------------------------------------------------------------------------
* Two copies of the vco with its output buffer and bias cell run side by side,
* VCTRL held in each through the loop filter's passive equivalent, as the
* loop holds it between reference edges. The step copy's supply steps from
* VDD - 25 mV to VDD + 25 mV and back, the peaks of the sideband row's 50 mVpp
* tone, so that its clk_out frequency moves through VREG and through every
* path that bypasses the regulator. The reference copy stays at VDD - 25 mV
* with VCTRL 20 mV higher, which gives the ring's gain from VREG, so that the
* measurement can take the VREG path out. The foot's gate filter (0.5 us)
* keeps the foot's path out of the 10 ns windows, as it keeps it off the
* 20 MHz tone.
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* windows low, high and low, each after a 1 ns edge and 1 ns of guard; the
* measurement takes the same times
.param supply_step   = 0.025
.param control_step  = 0.020
.param hold          = 1g
.param settle        = 15n
.param window        = 10n
.param edge          = 1n
.param guard         = 1n
.param step_up       = {settle + window}
.param step_down     = {step_up + edge + guard + window}
.param stop          = {step_down + edge + guard + window}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* vco, output buffer and bias cell on one supply
.subckt vco_at_supply level supply band0 band1 band2
xvco    vctrl band0 band1 band2 enable i_regulator osc osc_b vreg supply 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div supply 0 output_buffer
cfabric  clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f
xbias   enable i_pump i_regulator i_comparator i_buffer supply 0 bias
* other bias outputs into loads at about 10 uA
rpump_load       i_pump       0 60k
rcomparator_load i_comparator 0 60k
rbuffer_load     i_buffer     0 60k
* filter's passive equivalent (N = 16 to 18 setting) and the loop's DC hold
rhold   level vctrl {hold}
rfilter vctrl filter_mid 14.5k
cfilter filter_mid 0 30p
cshunt  vctrl 0 1.6p
* logic inputs from this supply through 1 kohm; locked high, so clk_out runs
renable supply enable 1k
rlocked supply locked 1k
.ends vco_at_supply

xstep      level_step      vdd_step      band_step0      band_step1      band_step2      vco_at_supply
xreference level_reference vdd_reference band_reference0 band_reference1 band_reference2 vco_at_supply

* one ring node of each copy held low at the operating point, so both start
.ic v(xstep.xvco.xring.ring_a)=0 v(xreference.xvco.xring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply_step      vdd_step 0 pwl(0 {vdd - supply_step} {step_up} {vdd - supply_step}
+                   {step_up + edge} {vdd + supply_step} {step_down} {vdd + supply_step}
+                   {step_down + edge} {vdd - supply_step})
vsupply_reference vdd_reference 0 dc {vdd - supply_step}
* VCTRL at mid-window, and higher in the reference copy
vcontrol_step      level_step      0 dc {0.64 * vdd}
vcontrol_reference level_reference 0 dc {0.64 * vdd + control_step}
* run length for the control block
vstop stop_reader 0 dc {stop}

* A band bit is a pair of resistors from its copy's supply and to ground,
* one of them 1 kohm, whose values the analysis sets
rband_step0_high      vdd_step        band_step0      1e12
rband_step0_low       band_step0      0               1k
rband_step1_high      vdd_step        band_step1      1e12
rband_step1_low       band_step1      0               1k
rband_step2_high      vdd_step        band_step2      1e12
rband_step2_low       band_step2      0               1k
rband_reference0_high vdd_reference   band_reference0 1e12
rband_reference0_low  band_reference0 0               1k
rband_reference1_high vdd_reference   band_reference1 1e12
rband_reference1_low  band_reference1 0               1k
rband_reference2_high vdd_reference   band_reference2 1e12
rband_reference2_low  band_reference2 0               1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* A probe of band 4 in the step copy, before its step, picks the band nearest
* 900 MHz at mid-window, taking 1.2 as the ratio of adjacent bands, as the
* sideband bench does; a band outside 0 to 7 is clamped and logged as
* band_clamped = 1, which fails the run. The probe's 40 ps steps only choose
* the band. The run proper keeps 22 ps steps, 50 a cycle at 900 MHz; both
* copies settle within 10 ns of the start.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
let target = 900e6
let half_supply = @vsupply_reference[dc] / 2

* band 4, both copies
alter rband_step2_high = 1e3
alter rband_step2_low = 1e12
alter rband_reference2_high = 1e3
alter rband_reference2_low = 1e12
* 5 cycles after the second edge, band 4 near 500 MHz at ss_hot
tran 40p 20n 0 40p
meas tran probe_start when v(xstep.clk_out)=$&half_supply rise=2
meas tran probe_stop when v(xstep.clk_out)=$&half_supply rise=7
let measured = 5 / (probe_stop - probe_start)
echo "probe_mhz = $&measured"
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

* band bits, the same in both copies
let bit0 = band - 2 * floor(band / 2)
let bit1 = floor(band / 2) - 2 * floor(band / 4)
let bit2 = floor(band / 4)
let high0 = 1e3 + (1 - bit0) * 1e12
let low0 = 1e3 + bit0 * 1e12
let high1 = 1e3 + (1 - bit1) * 1e12
let low1 = 1e3 + bit1 * 1e12
let high2 = 1e3 + (1 - bit2) * 1e12
let low2 = 1e3 + bit2 * 1e12
foreach copy step reference
  alter rband_{$copy}0_high = $&high0
  alter rband_{$copy}0_low = $&low0
  alter rband_{$copy}1_high = $&high1
  alter rband_{$copy}1_low = $&low1
  alter rband_{$copy}2_high = $&high2
  alter rband_{$copy}2_low = $&low2
end

let stop = @vstop[dc]
tran 22p $&stop 0 22p
wrdata pushing.dat v(xstep.clk_out) v(xreference.clk_out) v(vdd_step) v(vdd_reference)
+ v(xstep.vreg) v(xreference.vreg)
.endc
.end
