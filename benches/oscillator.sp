* oscillator bench: eight bands at the window thresholds and tap 9
*------------------------------------------------------------------------------
* oscillator.sp  band coverage at the window thresholds and tap 9
*------------------------------------------------------------------------------
* Tap 9 is the highest at which pll_control accepts a band (rule S4), so the
* fastest band there bounds the range that the logic can lock.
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

* VCTRL precharged to the tap by the ladder's buffer, filter R bypassed
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
* filter C1 and C2 for N = 10 to 11, with precharge bypassing R
cfilter vctrl 0 19.95p

xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* pump and comparator bias inputs, diode voltage at 10 uA
rpump_load i_pump 0 60k
rcomparator_load i_comparator 0 60k

* The operating point holds one ring node low, so each run starts from a
* defined edge and not from the ring's metastable point.
.ic v(xvco.xring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply     vdd 0 dc {vdd}
venable     enable_source 0 dc {vdd}
renable     enable_source enable 1k
* locked high, so clk_out runs: pll_control is not in this deck
rlocked     enable_source locked 1k
vprecharge  precharge_source 0 dc {vdd}
rprecharge  precharge_source precharge 1k
vdac0       dac0_source 0 dc {vdd}
rdac0       dac0_source dac0 1k
vdac1       dac1_source 0 dc 0
rdac1       dac1_source dac1 1k
vdac2       dac2_source 0 dc {vdd}
rdac2       dac2_source dac2 1k
vdac3       dac3_source 0 dc 0
rdac3       dac3_source dac3 1k
vband0      band0_source 0 dc 0
rband0      band0_source band0 1k
vband1      band1_source 0 dc 0
rband1      band1_source band1 1k
vband2      band2_source 0 dc 0
rband2      band2_source band2 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Bands run slowest first at each tap. A short probe sizes the first run, and
* each run sizes the next from its frequency: 20 cycles of settling and 22
* measured, at least 50 steps a cycle. The probe only sizes the run, so it
* takes 40 ps steps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* KLU: 16% less CPU than the default solver (doc/ci_time.md, 3.6)
option klu
let supply = @vsupply[dc]
let estimate = 0
let period = 0
let settle = 0
let stop = 0
let step = 0
foreach tap 5 9 12
  alter vdac0 dc = supply * ($tap - 2 * floor($tap / 2))
  alter vdac1 dc = supply * (floor($tap / 2) - 2 * floor($tap / 4))
  alter vdac2 dc = supply * (floor($tap / 4) - 2 * floor($tap / 8))
  alter vdac3 dc = supply * floor($tap / 8)
  let estimate = 0
  foreach band 0 1 2 3 4 5 6 7
    alter vband0 dc = supply * ($band - 2 * floor($band / 2))
    alter vband1 dc = supply * (floor($band / 2) - 2 * floor($band / 4))
    alter vband2 dc = supply * floor($band / 4)
    if estimate = 0
      tran 40p 40n 0 40p
      meas tran probe_start when v(clk_out)=$&supply/2 rise=3
      meas tran probe_stop when v(clk_out)=$&supply/2 rise=5
      let estimate = 2 / (probe_stop - probe_start)
    else
      let estimate = 1.2 * estimate
    end
    let period = 1 / estimate
    let settle = 20 * period
    let stop = settle + 22 * 1.15 * period
    let step = period / 50
    tran $&step $&stop $&settle $&step
    wrdata oscillator_band{$band}_tap{$tap}.dat v(clk_out) v(vdd) v(vreg) v(vctrl)
    meas tran run_start when v(clk_out)=$&supply/2 rise=2
    meas tran run_stop when v(clk_out)=$&supply/2 rise=12
    let estimate = 10 / (run_stop - run_start)
    let run_start = 0
    let run_stop = 0
  end
end
.endc
.end
