* model bench, tuning curves: eight bands at four control voltages
*------------------------------------------------------------------------------
* tuning.sp  clk_out frequency against VCTRL in every band
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* Three levels at taps 5, 8.5 and 12 of the ladder, ratiometric to the
* supply, each held for its own dwell
.param level1 = {0.57 * vdd}
.param level2 = {0.64 * vdd}
.param level3 = {0.71 * vdd}
.param dwell1 = 40n
.param dwell2 = 30n
.param dwell3 = 30n
.param edge   = 1n

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f
* filter C2 of setting 3
cfilter vctrl 0 1.52p

xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* pump, comparator and ladder bias inputs, diode voltage at 10 uA
rpump_load       i_pump       0 60k
rcomparator_load i_comparator 0 60k
rbuffer_load     i_buffer     0 60k

* one ring node held low at the operating point, so the ring starts at once
.ic v(xvco.xring.ring_a)=0

* netlist options, since the deck resets between bands; KLU: 11% less CPU
* than the default solver (doc/ci_time.md, 3.6)
.options method=trap klu

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vdd 0 dc {vdd}
venable  enable_source 0 dc {vdd}
renable  enable_source enable 1k
* locked high, so clk_out runs as in lock: pll_control is not in this deck
rlocked  enable_source locked 1k
vband0   band0_source 0 dc 0
rband0   band0_source band0 1k
vband1   band1_source 0 dc 0
rband1   band1_source band1 1k
vband2   band2_source 0 dc 0
rband2   band2_source band2 1k
vcontrol control_source 0 pwl(0 {level1} {dwell1} {level1} {dwell1 + edge} {level2}
+                             {dwell1 + dwell2} {level2} {dwell1 + dwell2 + edge} {level3})
rcontrol control_source vctrl 100

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Bands run slowest first. A short probe sizes band 0, and each band sizes
* the next from its own three frequencies, 20% up. A level is held 24 ns
* for the regulator to settle and then 9 cycles, with 50 steps a cycle at the
* band's highest frequency.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
let threshold = supply / 2
let f1 = 0
let f2 = 0
let f3 = 0
let dwell1 = 0
let dwell2 = 0
let dwell3 = 0
let stop = 0
let t1 = 0
let t2 = 0
let t3 = 0
let step = 0
tran 30p 30n 0 30p
meas tran probe_start when v(clk_out)=$&threshold rise=3
meas tran probe_stop when v(clk_out)=$&threshold rise=5
let f1 = 2 / (probe_stop - probe_start)
let f2 = 1.25 * f1
let f3 = 1.6 * f1
foreach band 0 1 2 3 4 5 6 7
  let dwell1 = 24n + 9 / f1
  let dwell2 = 24n + 9 / f2
  let dwell3 = 24n + 9 / f3
  let stop = dwell1 + dwell2 + dwell3
  let step = 1 / (50 * f3)
  alterparam dwell1 = $&dwell1
  alterparam dwell2 = $&dwell2
  alterparam dwell3 = $&dwell3
  reset
  alter vband0 dc = supply * ($band - 2 * floor($band / 2))
  alter vband1 dc = supply * (floor($band / 2) - 2 * floor($band / 4))
  alter vband2 dc = supply * floor($band / 4)
  tran $&step $&stop 0 $&step
  wrdata tuning_band{$band}.dat v(clk_out) v(vctrl) v(vreg) v(vdd)
  echo "tuning_band{$band}_dwell1 = $&dwell1"
  echo "tuning_band{$band}_dwell2 = $&dwell2"
  echo "tuning_band{$band}_dwell3 = $&dwell3"
  * next band's estimates from four cycles near the end of each level
  let t1 = dwell1 - 6 / f1
  let t2 = dwell1 + dwell2 - 6 / f2
  let t3 = stop - 6 / f3
  meas tran start1 when v(clk_out)=$&threshold rise=1 td=$&t1
  meas tran stop1  when v(clk_out)=$&threshold rise=4 td=$&t1
  meas tran start2 when v(clk_out)=$&threshold rise=1 td=$&t2
  meas tran stop2  when v(clk_out)=$&threshold rise=4 td=$&t2
  meas tran start3 when v(clk_out)=$&threshold rise=1 td=$&t3
  meas tran stop3  when v(clk_out)=$&threshold rise=4 td=$&t3
  let f1 = 1.2 * 3 / (stop1 - start1)
  let f2 = 1.2 * 3 / (stop2 - start2)
  let f3 = 1.2 * 3 / (stop3 - start3)
end
.endc
.end
