* loop bench: whole transistor loop at N = 18, started 1 ns off phase
*------------------------------------------------------------------------------
* loop.sp  whole transistor loop at N = 18
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include didfabricpll.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xpll ref clk_out vreg in_window above_high above_dac
+ ratio0 ratio1 ratio2 ratio3 ratio4 band0 band1 band2 r_select0 r_select1
+ dac0 dac1 dac2 dac3 enable precharge strobe reset_b vdd 0 didfabricpll
* fabric load
cload clk_out 0 200f
* one ring node starts low, off the ring's metastable point
.ic v(xpll.xvco.xring.ring_a)=0
* phase detector starts cleared: its reset held low in the operating point,
* which may otherwise leave a flip-flop set
.ic v(xpll.xpfd.reset_b)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd}
* 50 MHz reference, 100 ps edges through 50 ohm; the control step sets its
* first edge 1 ns before the divider's
vreference reference_source 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)
rreference reference_source ref 50
* N = 18 (10010), r_select 3, dac 8 through 1 kohm; the control step sets
* the band
vlogic logic_high 0 dc {vdd}
rratio4 ratio4 logic_high 1k
rratio3 ratio3 0 1k
rratio2 ratio2 0 1k
rratio1 ratio1 logic_high 1k
rratio0 ratio0 0 1k
vband2 band2_source 0 dc {vdd}
vband1 band1_source 0 dc 0
vband0 band0_source 0 dc {vdd}
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
rr_select1 r_select1 logic_high 1k
rr_select0 r_select0 logic_high 1k
rdac3 dac3 logic_high 1k
rdac2 dac2 0 1k
rdac1 dac1 0 1k
rdac0 dac0 0 1k
renable enable logic_high 1k
rprecharge precharge 0 1k
rstrobe strobe 0 1k
* divider held in reset through the probes, then for 20 ns
vreset reset_source 0 pulse(0 {vdd} 1 100p 100p 1 2)
rreset reset_source reset_b 1k
* control voltage preset and held until 1 ns before the first reference
* edge; shut through the probes
.model preset_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
vpreset preset_source 0 dc {0.63 * vdd}
vpreset_hold preset_hold 0 pulse(1 0 1 1p 1p 1 2)
spreset preset_source xpll.vctrl preset_hold 0 preset_switch

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Band choice: the band whose window (taps 5 and 12) holds 900 MHz, from
* 40 ns open-loop probes at both taps (8 cycles from the 3rd edge, 275 MHz at
* least), starting at band 5 (tt). The lock voltage is interpolated as
* f ~ VCTRL^S, probed once more, refined the same way and preset. A 70 ns run
* finds the divider's first edge; the reference then starts 1 ns ahead of it.
.control
set num_threads=1
option method=trap
option klu
save v(ref) v(xpll.feedback) v(clk_out) v(xpll.vctrl) v(vdd) i(vsupply)
let supply = @vsupply[dc]
let half_supply = supply / 2
let target = 900e6
let band = 5
let moves = 0
let searching = 1
let low_voltage = (0.47 + 0.02 * 5) * supply
let high_voltage = (0.47 + 0.02 * 12) * supply
* declared before the first run: a vector made after a run lives in that
* run's plot and is gone after the next
let low_frequency = 0
let high_frequency = 0
let middle_frequency = 0
let exponent = 0
let lock_voltage = 0
let found = 0
let reference_delay = 0
let hold_end = 0
while searching > 0
  alter vband0 dc = supply * (band - 2 * floor(band / 2))
  alter vband1 dc = supply * (floor(band / 2) - 2 * floor(band / 4))
  alter vband2 dc = supply * floor(band / 4)
  alter vpreset dc = low_voltage
  tran 20p 40n 0 20p
  meas tran probe_start when v(clk_out)=$&half_supply rise=3
  meas tran probe_stop when v(clk_out)=$&half_supply rise=11
  let low_frequency = 8 / (probe_stop - probe_start)
  alter vpreset dc = high_voltage
  tran 20p 40n 0 20p
  meas tran probe_start when v(clk_out)=$&half_supply rise=3
  meas tran probe_stop when v(clk_out)=$&half_supply rise=11
  let high_frequency = 8 / (probe_stop - probe_start)
  echo probe band $&band low_mhz $&low_frequency high_mhz $&high_frequency
  let searching = 0
  let found = 1
  if high_frequency < target
    let found = 0
    let band = band + 1
    let searching = 1
  end
  if low_frequency > target
    let found = 0
    let band = band - 1
    let searching = 1
  end
  let moves = moves + 1
  if moves > 3
    let searching = 0
  end
  if band > 7
    let band = 7
    let searching = 0
  end
  if band < 0
    let band = 0
    let searching = 0
  end
end
let exponent = ln(high_frequency / low_frequency) / ln(high_voltage / low_voltage)
let lock_voltage = low_voltage * exp(ln(target / low_frequency) / exponent)
* one more probe at that voltage, then the same law to the nearer side
alter vpreset dc = lock_voltage
tran 20p 40n 0 20p
meas tran probe_start when v(clk_out)=$&half_supply rise=3
meas tran probe_stop when v(clk_out)=$&half_supply rise=11
let middle_frequency = 8 / (probe_stop - probe_start)
if middle_frequency < target
  let exponent = ln(high_frequency / middle_frequency) / ln(high_voltage / lock_voltage)
else
  let exponent = ln(middle_frequency / low_frequency) / ln(lock_voltage / low_voltage)
end
let lock_voltage = lock_voltage * exp(ln(target / middle_frequency) / exponent)
echo band = $&band
echo band_found = $&found
echo vctrl_preset_v = $&lock_voltage
alter vpreset dc = lock_voltage
alter @vreset[pulse] = [ 0 $&supply 20n 100p 100p 1 2 ]
* first divider edge, reference held off
tran 20p 70n 0 20p
meas tran divider_start when v(xpll.feedback)=$&half_supply rise=1
let reference_delay = divider_start - 1n - 50p
let hold_end = reference_delay - 1n
alter @vreference[pulse] = [ 0 $&supply $&reference_delay 100p 100p 9.9n 20n ]
alter @vpreset_hold[pulse] = [ 1 0 $&hold_end 1p 1p 1 2 ]
tran 20p 1.6u 0 20p
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(xpll.feedback) v(clk_out) v(xpll.vctrl) v(vdd) i(vsupply)
.endc
.end
