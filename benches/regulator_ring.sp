* regulator bench, ring alone: band, running current and admittance
*------------------------------------------------------------------------------
* regulator_ring.sp  ring load of the regulator at both window taps
*------------------------------------------------------------------------------
* Rings with their output buffers run alone from ideal VREG sources at each
* window tap, 25 mV either side. A probe run in band 5 picks the band that
* runs nearest 900 MHz, as the loop would hold it in lock, and a second run in
* that band gives the running average current and r_vco. The frozen rings at
* the tap then give the current the .ac operating point sees, the ring's
* admittance and its own supply feed (enable and band inputs ride on VDD).
* The results go to regulator_ring.inc for the regulator decks. The rings
* are the vco schematic's (schematic.spice), also where the vco is drawn,
* since a drawn ring can't run apart from its regulator.
.include header.spice
.include cells.spice
.include schematic.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param tap_low  = {0.57 * vdd}
.param tap_high = {0.71 * vdd}
.param step     = 0.025

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
.subckt ring_load vreg band0 band1 band2 osc vdd vss
xtwin_ring vreg band0 band1 band2 enable osc osc_b vdd vss ring_schematic
xbuffer osc osc_b vreg enable locked clk_out clk_div vdd vss output_buffer
cclk_out clk_out vss 200f
cclk_div clk_div vss 10f
renable vdd enable 1k
rlocked vdd locked 1k
.ends ring_load

xlow_minus  low_minus  low0 low1 low2 low_minus_osc  vdd 0 ring_load
xlow_plus   low_plus   low0 low1 low2 low_plus_osc   vdd 0 ring_load
xhigh_minus high_minus high0 high1 high2 high_minus_osc vdd 0 ring_load
xhigh_plus  high_plus  high0 high1 high2 high_plus_osc  vdd 0 ring_load

* Each transient starts from a defined edge, not the metastable point
.ic v(xlow_minus.xtwin_ring.ring_a)=0 v(xlow_plus.xtwin_ring.ring_a)=0
+ v(xhigh_minus.xtwin_ring.ring_a)=0 v(xhigh_plus.xtwin_ring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply     vdd 0 dc {vdd} ac 0
vlow_minus  low_minus  0 dc {tap_low - step}  ac 0
vlow_plus   low_plus   0 dc {tap_low + step}  ac 0
vhigh_minus high_minus 0 dc {tap_high - step} ac 0
vhigh_plus  high_plus  0 dc {tap_high + step} ac 0

* band bits from the logic supply through 1k, band 5 to start
rlow0_up   vdd low0 1k
rlow0_down low0 0   1e12
rlow1_up   vdd low1 1e12
rlow1_down low1 0   1k
rlow2_up   vdd low2 1k
rlow2_down low2 0   1e12
rhigh0_up   vdd high0 1k
rhigh0_down high0 0   1e12
rhigh1_up   vdd high1 1e12
rhigh1_down high1 0   1k
rhigh2_up   vdd high2 1k
rhigh2_down high2 0   1e12

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Bands step about 20% in frequency, so one probe places the band. The step
* limit gives at least 50 steps a cycle.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* KLU: 18 against 28 CPU s at tt, the figures within 0.1%
option klu
let target = 900e6

* probe in band 5, one ring a tap
tran 20p 20n 0 20p
let slowest = 1e12
foreach side low high
  let threshold = @v{$side}_minus[dc] / 2
  meas tran probe_first when v({$side}_minus_osc)=$&threshold rise=2
  meas tran probe_last  when v({$side}_minus_osc)=$&threshold rise=5
  let probe_mhz = 3 / (probe_last - probe_first) / 1e6
  let band = 5 + floor(ln(target / (probe_mhz * 1e6)) / ln(1.2) + 0.5)
  if band < 0
    let band = 0
  end
  if band > 7
    let band = 7
  end
  let expected = probe_mhz * 1e6 * 1.2 ^ (band - 5)
  if expected < slowest
    let slowest = expected
  end
  set band_$side = $&band
  echo "probe_mhz_$side = $&probe_mhz"
  echo "band_$side = $&band"
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  foreach bit 0 1 2
    let up = 1k + (1 - bit{$bit}) * 1e12
    let down = 1k + bit{$bit} * 1e12
    alter r{$side}{$bit}_up = $&up
    alter r{$side}{$bit}_down = $&down
  end
end

* running current and r_vco in the chosen bands, 3 cycles to settle and 8
* measured, the run sized from the slower tap's expected frequency
let stop = 13 / slowest
tran 20p $&stop 0 20p
foreach side low high
  let threshold = @v{$side}_minus[dc] / 2
  meas tran minus_first when v({$side}_minus_osc)=$&threshold rise=3
  meas tran minus_last  when v({$side}_minus_osc)=$&threshold rise=11
  meas tran plus_first  when v({$side}_plus_osc)=$&threshold  rise=3
  meas tran plus_last   when v({$side}_plus_osc)=$&threshold  rise=11
  meas tran minus_current avg i(v{$side}_minus) from=$&minus_first to=$&minus_last
  meas tran plus_current  avg i(v{$side}_plus)  from=$&plus_first  to=$&plus_last
  let running = -(minus_current + plus_current) / 2
  let resistance = (@v{$side}_plus[dc] - @v{$side}_minus[dc]) / (minus_current - plus_current)
  let mhz = 16 / (minus_last - minus_first + plus_last - plus_first) / 1e6
  set running_$side = $&running
  set resistance_$side = $&resistance
  echo "ring_mhz_$side = $&mhz"
  echo "running_current_$side = $&running"
  echo "r_vco_$side = $&resistance"
end

* frozen rings at the taps
foreach side low high
  let tap = (@v{$side}_minus[dc] + @v{$side}_plus[dc]) / 2
  alter v{$side}_minus dc = $&tap
  alter v{$side}_plus dc = $&tap
end
op
let frozen_low  = -(i(vlow_minus) + i(vlow_plus)) / 2
let frozen_high = -(i(vhigh_minus) + i(vhigh_plus)) / 2
echo "frozen_current_low = $&frozen_low"
echo "frozen_current_high = $&frozen_high"
set frozen_low = $&frozen_low
set frozen_high = $&frozen_high

* ring admittance seen from VREG
alter vlow_minus ac = 1
alter vhigh_minus ac = 1
ac dec 20 1k 100meg
foreach side low high
  let admittance_real = real(-i(v{$side}_minus))
  let admittance_imag = imag(-i(v{$side}_minus))
  wrdata regulator_ring_{$side}.dat admittance_real admittance_imag
  let frozen_conductance = admittance_real[0]
  echo "frozen_conductance_$side = $&frozen_conductance"
  set frozen_conductance_$side = $&frozen_conductance
end

* Norton make-up of the running ring: conductance and current
let tap_low = @vlow_minus[dc]
let tap_high = @vhigh_minus[dc]
let makeup_conductance_low  = 1 / $resistance_low - $frozen_conductance_low
let makeup_conductance_high = 1 / $resistance_high - $frozen_conductance_high
let makeup_current_low  = $running_low - $frozen_low - makeup_conductance_low * tap_low
let makeup_current_high = $running_high - $frozen_high - makeup_conductance_high * tap_high
let makeup_resistance_low  = 1 / makeup_conductance_low
let makeup_resistance_high = 1 / makeup_conductance_high
set makeup_current_low = $&makeup_current_low
set makeup_current_high = $&makeup_current_high
set makeup_resistance_low = $&makeup_resistance_low
set makeup_resistance_high = $&makeup_resistance_high

* ring supply feed into VREG
alter vlow_minus ac = 0
alter vhigh_minus ac = 0
alter vsupply ac = 1
ac dec 20 1k 100meg
foreach side low high
  let feed_real = real(i(v{$side}_minus))
  let feed_imag = imag(i(v{$side}_minus))
  wrdata regulator_ring_feed_{$side}.dat feed_real feed_imag
end

* include for the regulator decks
echo "* ring load of the regulator, written by regulator_ring.sp" > regulator_ring.inc
echo ".param band_low = $band_low band_high = $band_high" >> regulator_ring.inc
echo ".param makeup_current_low = $makeup_current_low makeup_current_high = $makeup_current_high" >> regulator_ring.inc
echo ".param makeup_resistance_low = $makeup_resistance_low makeup_resistance_high = $makeup_resistance_high" >> regulator_ring.inc
.endc
.end
