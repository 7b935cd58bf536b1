* vco alone: regulator supply rejection with the ring running
*------------------------------------------------------------------------------
* vco_supply.sp  supply to VREG of the vco alone, at both window taps
*------------------------------------------------------------------------------
* The vco runs alone: bias current from the bench, VCTRL held through the loop
* filter's passive equivalent (R, C1, C2 of the N = 16 to 18 setting), logic
* inputs through 1k, osc and osc_b loaded as by the output buffer. Each tap
* has three copies: at the tap, and 25 mV either side for the ring's running
* current and r_vco. Each ring starts from a short low pulse on enable.
*
* .ac linearises the vco with its ring frozen. A Norton make-up on VREG (a
* current and a resistor) gives the operating point the running ring's average
* current and r_vco. The running and frozen currents are the whole supply
* current of each copy: the regulator's own current is the same in both and
* drops out of the differences.

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param tap_low  = {0.57 * vdd}
.param tap_high = {0.71 * vdd}
.param step     = 0.025
.param hold     = 1g
.param bias_current = 10u

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* vco in band 5 with its neighbours' loads; the copy's own supply source
.subckt vco_alone level vreg supply
xdut    vctrl band0 band1 band2 enable bias osc osc_b vreg supply 0 vco
* filter's passive equivalent and the DC hold of the loop
rhold   level vctrl {hold}
rfilter vctrl filter_mid 14.5k
cfilter filter_mid 0 30p
cshunt  vctrl 0 1.6p
* bias current from the bench, as the bias cell sinks it into M11
ibias   supply bias dc {bias_current}
* output buffer inputs and wire
cosc    osc 0 10f
cosc_b  osc_b 0 10f
* band 5 from the logic supply through 1k, enable pulsed low to start the ring
rband0  supply band0 1k
rband1  band1 0 1k
rband2  supply band2 1k
renable start enable 1k
vstart  start 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.5n 0 2.6n {vdd})
.ends vco_alone

xlow_minus  low_minus  vreg_low_minus  vdd_low_minus  vco_alone
xlow        low        vreg_low        vdd_low        vco_alone
xlow_plus   low_plus   vreg_low_plus   vdd_low_plus   vco_alone
xhigh_minus high_minus vreg_high_minus vdd_high_minus vco_alone
xhigh       high       vreg_high       vdd_high       vco_alone
xhigh_plus  high_plus  vreg_high_plus  vdd_high_plus  vco_alone
* Norton make-up of the running ring at the taps, set after the transient
iload_low  vreg_low 0 dc 0
rload_low  vreg_low 0 1e12
iload_high vreg_high 0 dc 0
rload_high vreg_high 0 1e12

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vlow_minus  low_minus  0 dc {tap_low - step}
vlow        low        0 dc {tap_low}
vlow_plus   low_plus   0 dc {tap_low + step}
vhigh_minus high_minus 0 dc {tap_high - step}
vhigh       high       0 dc {tap_high}
vhigh_plus  high_plus  0 dc {tap_high + step}
vsupply_low_minus  vdd_low_minus  0 dc {vdd} ac 0
vsupply_low        vdd_low        0 dc {vdd} ac 0
vsupply_low_plus   vdd_low_plus   0 dc {vdd} ac 0
vsupply_high_minus vdd_high_minus 0 dc {vdd} ac 0
vsupply_high       vdd_high       0 dc {vdd} ac 0
vsupply_high_plus  vdd_high_plus  0 dc {vdd} ac 0

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

* running rings: 60 ns to settle after the start pulse, 40 ns averaged
tran 20p 100n 0 20p
foreach side low_minus low low_plus high_minus high high_plus
  meas tran current_{$side} avg i(vsupply_{$side}) from=60n to=100n
  meas tran level_{$side} avg v(vreg_{$side}) from=60n to=100n
  let threshold = v(vreg_{$side})[length(time) - 1] / 2
  meas tran first_{$side} when v(x{$side}.osc)=$&threshold rise=1 td=60n
  meas tran last_{$side} when v(x{$side}.osc)=$&threshold rise=11 td=60n
end
foreach side low high
  let resistance = (level_{$side}_plus - level_{$side}_minus) / (current_{$side}_minus - current_{$side}_plus)
  let running = -(current_{$side}_minus + current_{$side}_plus) / 2
  let mhz = 10 / (last_{$side} - first_{$side}) / 1e6
  echo "ring_mhz_$side = $&mhz"
  echo "r_vco_$side = $&resistance"
  set resistance_$side = $&resistance
  set running_$side = $&running
end

* frozen rings: whole supply current, and its change with VREG
op
let conductance_low = (i(vsupply_low_minus) - i(vsupply_low_plus)) / (v(vreg_low_plus) - v(vreg_low_minus))
let conductance_high = (i(vsupply_high_minus) - i(vsupply_high_plus)) / (v(vreg_high_plus) - v(vreg_high_minus))
let makeup_conductance_low = 1 / $resistance_low - conductance_low
let makeup_conductance_high = 1 / $resistance_high - conductance_high
let makeup_current_low = $running_low + i(vsupply_low) - makeup_conductance_low * v(vreg_low)
let makeup_current_high = $running_high + i(vsupply_high) - makeup_conductance_high * v(vreg_high)
foreach side low high
  let resistance_makeup = 1 / makeup_conductance_{$side}
  let current_makeup = makeup_current_{$side}
  alter rload_{$side} = $&resistance_makeup
  alter iload_{$side} dc = $&current_makeup
  echo "makeup_current_$side = $&current_makeup"
  echo "makeup_resistance_$side = $&resistance_makeup"
end

* supply to VREG with the make-up in place
alter vsupply_low ac = 1
alter vsupply_high ac = 1
ac dec 20 1k 100meg
meas ac psr_low max vdb(vreg_low) from=1k to=100meg
meas ac psr_high max vdb(vreg_high) from=1k to=100meg
let psr = max(psr_low, psr_high)
echo "psr_db = $&psr"
.endc
.end
