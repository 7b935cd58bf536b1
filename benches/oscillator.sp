* oscillator bench: eight bands at the two window thresholds
*------------------------------------------------------------------------------
* oscillator.sp  band coverage at the window thresholds
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xvco vctrl band0 band1 band2 enable bias osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f

* The operating point holds one ring node low, so each run starts from a
* defined edge and not from the ring's metastable point.
.ic v(xvco.xring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vdd 0 dc {vdd}
vcontrol control_source 0 dc {0.57 * vdd}
rcontrol control_source vctrl 10k
ibias    vdd bias dc 10u
venable  enable_source 0 dc {vdd}
renable  enable_source enable 1k
vband0   band0_source 0 dc 0
rband0   band0_source band0 1k
vband1   band1_source 0 dc 0
rband1   band1_source band1 1k
vband2   band2_source 0 dc 0
rband2   band2_source band2 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Bands run slowest first at each tap. A short probe sizes the first run, and
* each run sizes the next from its frequency: 20 cycles of settling and 22
* measured, at least 60 steps a cycle.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
let supply = @vsupply[dc]
let estimate = 0
let period = 0
let settle = 0
let stop = 0
let step = 0
foreach tap 5 12
  alter vcontrol dc = (0.47 + 0.02 * $tap) * supply
  let estimate = 0
  foreach band 0 1 2 3 4 5 6 7
    alter vband0 dc = supply * ($band - 2 * floor($band / 2))
    alter vband1 dc = supply * (floor($band / 2) - 2 * floor($band / 4))
    alter vband2 dc = supply * floor($band / 4)
    if estimate = 0
      tran 20p 40n 0 20p
      meas tran probe_start when v(clk_out)=$&supply/2 rise=3
      meas tran probe_stop when v(clk_out)=$&supply/2 rise=5
      let estimate = 2 / (probe_stop - probe_start)
    else
      let estimate = 1.2 * estimate
    end
    let period = 1 / estimate
    let settle = 20 * period
    let stop = settle + 22 * 1.15 * period
    let step = period / 60
    tran $&step $&stop $&settle $&step
    wrdata oscillator_band{$band}_tap{$tap}.dat v(clk_out) v(vdd) v(vreg)
    meas tran run_start when v(clk_out)=$&supply/2 rise=2
    meas tran run_stop when v(clk_out)=$&supply/2 rise=12
    let estimate = 10 / (run_stop - run_start)
    let run_start = 0
    let run_stop = 0
  end
end
.endc
.end
