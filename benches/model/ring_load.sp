* model bench, running and frozen ring current, dynamic resistance
*------------------------------------------------------------------------------
* ring_load.sp  ring and buffer current on VREG, running and frozen
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include schematic.spice
.include point.spice

.param step = 0.025

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* Rings and buffers alone on VREG steps of +- step around VCTRL, which the
* regulator follows within a few millivolts. The rings are the vco
* schematic's (schematic.spice), also where the vco is drawn, since a drawn
* ring can't run apart from its regulator.
xlow         low band0 band1 band2 start low_osc low_osc_b vdd 0 ring_schematic
xlow_buffer  low_osc low_osc_b low start locked low_clk low_div vdd 0 output_buffer
clow_clk     low_clk 0 200f
clow_div     low_div 0 10f
xhigh        high band0 band1 band2 start high_osc high_osc_b vdd 0 ring_schematic
xhigh_buffer high_osc high_osc_b high start locked high_clk high_div vdd 0 output_buffer
chigh_clk    high_clk 0 200f
chigh_div    high_div 0 10f

* a ring and buffer at VCTRL, enabled but frozen at its metastable point, as
* the .ac of the regulator deck sees it
xprobe        probe band0 band1 band2 enable probe_osc probe_osc_b vdd 0 ring_schematic
xprobe_buffer probe_osc probe_osc_b probe enable locked probe_clk probe_div vdd 0 output_buffer
cprobe_clk    probe_clk 0 200f
cprobe_div    probe_div 0 10f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vdd 0 dc {vdd}
vlow     low 0 dc {vcontrol - step}
vhigh    high 0 dc {vcontrol + step}
vprobe   probe 0 dc {vcontrol}
renable  vdd enable 1k
* locked high, so clk_out runs as in lock: pll_control is not in this deck
rlocked  vdd locked 1k
vstart   start_source 0 pwl(0 0 1n 0 1.1n {vdd})
rstart   start_source start 1k
vband0   band0_source 0 dc {vdd * (band - 2 * floor(band / 2))}
rband0   band0_source band0 1k
vband1   band1_source 0 dc {vdd * (floor(band / 2) - 2 * floor(band / 4))}
rband1   band1_source band1 1k
vband2   band2_source 0 dc {vdd * floor(band / 4)}
rband2   band2_source band2 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* The frozen ring's current at the operating point, then the running rings'
* average over 16 whole cycles after 3 cycles of start-up
.control
set num_threads=1
option method=trap
op
let frozen_current = -i(vprobe)
echo "ring_frozen_current = $&frozen_current"
tran 20p 30n 0 20p
let threshold = (@vlow[dc] + @vhigh[dc]) / 4
meas tran low_first  when v(low_osc)=$&threshold  rise=4
meas tran low_last   when v(low_osc)=$&threshold  rise=20
meas tran high_first when v(high_osc)=$&threshold rise=4
meas tran high_last  when v(high_osc)=$&threshold rise=20
meas tran low_current  avg i(vlow)  from=$&low_first  to=$&low_last
meas tran high_current avg i(vhigh) from=$&high_first to=$&high_last
let running_current    = -(low_current + high_current) / 2
let running_resistance = (@vhigh[dc] - @vlow[dc]) / (low_current - high_current)
let low_mhz  = 16e-6 / (low_last - low_first)
let high_mhz = 16e-6 / (high_last - high_first)
echo "ring_running_current = $&running_current"
echo "ring_running_resistance = $&running_resistance"
echo "ring_low_mhz = $&low_mhz"
echo "ring_high_mhz = $&high_mhz"
.endc
.end
