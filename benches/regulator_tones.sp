* regulator ripple with the ring running, tones on the supply
*------------------------------------------------------------------------------
* regulator_tones.sp  VREG ripple from 20 and 100 MHz supply tones
*------------------------------------------------------------------------------
* Both 25 mV tones run at once. The measured window holds whole periods of
* both, so each is separated from the other and from the ring's own ripple.
.include header.spice
.include cells.spice

.param vcontrol = 1.19
.param tone     = 0.025
.param code0    = 1
.param code1    = 0
.param code2    = 1

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xdut vctrl band0 band1 band2 enable bias osc osc_b vreg vdd 0 vco

* bias cell, with the other blocks' outputs left open
xbias enable i_pump bias i_comparator i_buffer vdd 0 bias

* next stage, with the fabric load and the divider input
xbuffer osc osc_b vreg enable clk_out clk_div vdd 0 output_buffer
cclk_out clk_out 0 200f
cclk_div clk_div 0 10f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  supply_mid 0 dc {vdd} sin({vdd} {tone} 20meg)
vtone    vdd supply_mid dc 0 sin(0 {tone} 100meg)
vcontrol control_source 0 dc {vcontrol}
rcontrol control_source vctrl 10k
cfilter  vctrl 0 30p
venable  enable_source 0 pwl(0 0 1n 0 1.1n {vdd})
renable  enable_source enable 1k
vband0   band0_source 0 dc {code0 * vdd}
rband0   band0_source band0 1k
vband1   band1_source 0 dc {code1 * vdd}
rband1   band1_source band1 1k
vband2   band2_source 0 dc {code2 * vdd}
rband2   band2_source band2 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 20p 360n 0 20p
let supply_current = -i(vtone)
wrdata regulator_tones.dat v(vreg) v(vdd) v(osc) supply_current
.endc
.end
