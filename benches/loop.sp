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
xpll ref clk_out vreg in_window above_high above_dac feedback
+ ratio0 ratio1 ratio2 ratio3 ratio4 band0 band1 band2 r_select0 r_select1
+ dac0 dac1 dac2 dac3 enable precharge strobe reset_b locked vdd 0 didfabricpll
* fabric load
cload clk_out 0 200f
* the logic's feedback input and its wire, estimated
cfeedback_logic feedback 0 5f
* one ring node starts low, off the ring's metastable point
.ic v(xpll.xvco.xring.ring_a)=0
* phase detector starts cleared: its reset held low in the operating point,
* which may otherwise leave a flip-flop set
.ic v(xpll.xpfd.pulse_reset_b)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd}
* 50 MHz reference, 100 ps edges through 50 ohm; the control block sets its
* first edge 1 ns before the divider's
vreference reference_source 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)
rreference reference_source ref 50
* logic inputs through 1 kohm: N = 18 (10010), r_select 3, strobe low; the
* control block sets band and DAC code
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
vdac3 dac3_source 0 dc 0
vdac2 dac2_source 0 dc {vdd}
vdac1 dac1_source 0 dc 0
vdac0 dac0_source 0 dc {vdd}
rdac3 dac3_source dac3 1k
rdac2 dac2_source dac2 1k
rdac1 dac1_source dac1 1k
rdac0 dac0_source dac0 1k
renable enable logic_high 1k
* locked high from the start, as pll_control is not in this deck, so that
* clk_out runs through the band probes and the closed run
rlocked locked logic_high 1k
rstrobe strobe 0 1k
* divider held in reset through the probes; the control block releases it
vreset reset_source 0 pulse(0 {vdd} 1 100p 100p 1 2)
rreset reset_source reset_b 1k
* precharge for the band probes: the ladder's buffer holds VCTRL at the DAC
* tap and the filter's R is bypassed
vprecharge precharge_source 0 dc {vdd}
rprecharge precharge_source precharge 1k
* Lock preset, a bench aid: VCTRL is set through a switch until 1 ns before
* the first reference edge. The IP's own precharge path lands on a DAC tap,
* up to half a 36 mV step (3% in frequency) from the lock voltage; from such
* a preset (+3.2% at tt) the loop took 1.12 us to lock instead of 0.24 us,
* and the frequency error swamped the 1 ns phase step.
.model preset_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
vpreset preset_source 0 dc {0.63 * vdd}
vpreset_hold preset_hold 0 pulse(0 0 1 1p 1p 1 2)
spreset preset_source xpll.vctrl preset_hold 0 preset_switch

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Band choice: the band whose window (DAC taps 5 and 12) holds 900 MHz, from
* 30 ns open-loop probes with VCTRL precharged to both taps (8 cycles from the
* 3rd edge, 400 MHz at least). The first band is guessed from the supply,
* since the fast corner runs at 1.89 V and the slow one at 1.71 V (bands 3,
* 5 and 6 at ff_cold, tt and ss_hot in the loop bench of 915a928). These two
* probes take 40 ps steps: they choose the band, with 7% or more between
* 900 MHz and the nearest probe, and give the exponent from a ratio of
* frequencies, which the step hardly moves. The lock voltage follows from
* f ~ VCTRL^S between the probes; one more probe there, with precharge off
* and the preset switch on, refines it the same way. A 50 ns run at the
* preset times the preset frequency and the divider's first edge, about
* 40 ns; the reference then starts 1 ns ahead of that edge. Every run from
* the last probe on takes 22 ps steps, 50 a cycle at 900 MHz. The closed
* run lasts up to 1.8 us: at ss_hot the phase error falls under 100 ps only
* after 0.8 us, and lock asks 16 cycles more.
.control
set num_threads=1
option method=trap
option klu
save v(ref) v(feedback) v(clk_out) v(xpll.vctrl) v(vdd) i(vsupply)
define bit(code, weight) floor(code / weight) - 2 * floor(code / (2 * weight))
let supply = @vsupply[dc]
let half_supply = supply / 2
let target = 900e6
let band = 5
if supply > 1.85
  let band = 3
end
if supply < 1.75
  let band = 6
end
* declared before the first run: a vector made after a run lives in that
* run's plot and is gone after the next
let moves = 0
let searching = 1
let code = 5
let low_frequency = 0
let high_frequency = 0
let low_voltage = 0
let high_voltage = 0
let exponent = 0
let lock_voltage = 0
let found = 0
let preset_frequency = 0
let preset_voltage = 0
let middle_frequency = 0
let reference_delay = 0
let hold_end = 0
let check_time = 0.5u
let running = 1
let last = 0
let count = 0
let index = 0
let edge = 0
let start = 0
let error = 0
let worst = 0
let stopped = 0
while searching > 0
  alter vband0 dc = supply * bit(band, 1)
  alter vband1 dc = supply * bit(band, 2)
  alter vband2 dc = supply * bit(band, 4)
  let code = 5
  alter vdac0 dc = supply * bit(code, 1)
  alter vdac1 dc = supply * bit(code, 2)
  alter vdac2 dc = supply * bit(code, 4)
  alter vdac3 dc = supply * bit(code, 8)
  tran 40p 30n 0 40p
  meas tran probe_start when v(clk_out)=$&half_supply rise=3
  meas tran probe_stop when v(clk_out)=$&half_supply rise=11
  meas tran probe_voltage avg v(xpll.vctrl) from=15n to=30n
  let low_frequency = 8 / (probe_stop - probe_start)
  let low_voltage = probe_voltage
  let code = 12
  alter vdac0 dc = supply * bit(code, 1)
  alter vdac1 dc = supply * bit(code, 2)
  alter vdac2 dc = supply * bit(code, 4)
  alter vdac3 dc = supply * bit(code, 8)
  tran 40p 30n 0 40p
  meas tran probe_start when v(clk_out)=$&half_supply rise=3
  meas tran probe_stop when v(clk_out)=$&half_supply rise=11
  meas tran probe_voltage avg v(xpll.vctrl) from=15n to=30n
  let high_frequency = 8 / (probe_stop - probe_start)
  let high_voltage = probe_voltage
  echo probe band $&band low_v $&low_voltage low_mhz $&low_frequency high_v $&high_voltage high_mhz $&high_frequency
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
echo band = $&band
echo band_found = $&found
alter vband0 dc = supply * bit(band, 1)
alter vband1 dc = supply * bit(band, 2)
alter vband2 dc = supply * bit(band, 4)
* switch preset from here on, precharge off
alter vprecharge dc = 0
alter @vpreset_hold[pulse] = [ 1 0 1 1p 1p 1 2 ]
alter vpreset dc = lock_voltage
tran 22p 30n 0 22p
meas tran probe_start when v(clk_out)=$&half_supply rise=3
meas tran probe_stop when v(clk_out)=$&half_supply rise=11
let middle_frequency = 8 / (probe_stop - probe_start)
if middle_frequency < target
  let exponent = ln(high_frequency / middle_frequency) / ln(high_voltage / lock_voltage)
else
  let exponent = ln(middle_frequency / low_frequency) / ln(lock_voltage / low_voltage)
end
let lock_voltage = lock_voltage * exp(ln(target / middle_frequency) / exponent)
alter vpreset dc = lock_voltage
* preset frequency and first divider edge, reference held off
alter @vreset[pulse] = [ 0 $&supply 20n 100p 100p 1 2 ]
tran 22p 50n 0 22p
meas tran preset_start when v(clk_out)=$&half_supply rise=3
meas tran preset_stop when v(clk_out)=$&half_supply rise=11
meas tran preset_average avg v(xpll.vctrl) from=5n to=20n
meas tran divider_start when v(feedback)=$&half_supply rise=1
let preset_frequency = 8 / (preset_stop - preset_start) / 1e6
let preset_voltage = preset_average
echo vctrl_preset_v = $&preset_voltage
echo preset_frequency_mhz = $&preset_frequency
let reference_delay = divider_start - 1n - 50p
let hold_end = reference_delay - 1n
alter @vreference[pulse] = [ 0 $&supply $&reference_delay 100p 100p 9.9n 20n ]
alter @vpreset_hold[pulse] = [ 1 0 $&hold_end 1p 1p 1 2 ]
* Closed loop, looked at every 0.05 us from 0.5 us and stopped once the
* feedback edges of the last 16 reference cycles all lie within 80 ps of
* theirs (lock asks 16 within 100 ps; the static error is 25 to 50 ps),
* else run to 1.8 us, which the slow corner needs. The error then still
* shrinks, so the cycles within 100 ps at the stop are more than 16. A
* cycle slip puts an edge out of its 10 ns search window, and the loop then
* runs on.
set check = $&check_time
stop when time > $check
tran 22p 1.8u 0 22p
while running > 0
  let last = time[length(time) - 1]
  if last > 1.799u
    let running = 0
  else
    let count = floor((last - reference_delay - 15n) / 20n)
    let worst = 0
    let index = count - 15
    repeat 16
      let edge = reference_delay + 50p + index * 20n
      let start = edge - 10n
      meas tran feedback_edge when v(feedback)=$&half_supply rise=1 td=$&start
      let error = abs(feedback_edge - edge)
      if error > worst
        let worst = error
      end
      let index = index + 1
    end
    if worst < 80p
      let running = 0
      let stopped = last * 1e6
      echo closed_run_stopped_us = $&stopped
    else
      delete all
      let check_time = check_time + 0.05u
      set check = $&check_time
      stop when time > $check
      resume
    end
  end
end
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(feedback) v(clk_out) v(xpll.vctrl) v(vdd) i(vsupply)
.endc
.end
