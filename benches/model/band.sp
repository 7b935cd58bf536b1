* model bench, one band's tuning curve at five control voltages
*------------------------------------------------------------------------------
* band.sp  clk_out frequency against VCTRL in the loop's band
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include point.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* Five levels from tap 5 to tap 12 of the ladder, ratiometric to the supply,
* each held for its own dwell
.param level1 = {0.570 * vdd}
.param level2 = {0.605 * vdd}
.param level3 = {0.640 * vdd}
.param level4 = {0.675 * vdd}
.param level5 = {0.710 * vdd}
.param dwell1 = 40n
.param dwell2 = 30n
.param dwell3 = 30n
.param dwell4 = 30n
.param dwell5 = 30n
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

* netlist options, since the deck resets before the curve; KLU, as in the
* tuning deck (doc/ci_time.md, 3.6)
.options method=trap klu

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vdd 0 dc {vdd}
venable  enable_source 0 dc {vdd}
renable  enable_source enable 1k
* locked high, so clk_out runs as in lock: pll_control is not in this deck
rlocked  enable_source locked 1k
vband0   band0_source 0 dc {vdd * (band - 2 * floor(band / 2))}
rband0   band0_source band0 1k
vband1   band1_source 0 dc {vdd * (floor(band / 2) - 2 * floor(band / 4))}
rband1   band1_source band1 1k
vband2   band2_source 0 dc {vdd * floor(band / 4)}
rband2   band2_source band2 1k
vcontrol control_source 0 pwl(0 {level1} {dwell1} {level1} {dwell1 + edge} {level2}
+   {dwell1 + dwell2} {level2} {dwell1 + dwell2 + edge} {level3}
+   {dwell1 + dwell2 + dwell3} {level3} {dwell1 + dwell2 + dwell3 + edge} {level4}
+   {dwell1 + dwell2 + dwell3 + dwell4} {level4} {dwell1 + dwell2 + dwell3 + dwell4 + edge} {level5})
rcontrol control_source vctrl 100

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* A short probe at the first level sizes the run, each level taken faster
* as f ~ VCTRL^2 gives. A level is held 24 ns for the regulator to settle and then 9
* cycles, with 50 steps a cycle at the top level's frequency.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
let threshold = supply / 2
let f1 = 0
let top = 0
let dwell1 = 0
let dwell2 = 0
let dwell3 = 0
let dwell4 = 0
let dwell5 = 0
let stop = 0
let step = 0
tran 30p 30n 0 30p
meas tran probe_start when v(clk_out)=$&threshold rise=3
meas tran probe_stop when v(clk_out)=$&threshold rise=5
let f1 = 2 / (probe_stop - probe_start)
let top = 1.6 * f1
let dwell1 = 24n + 9 / f1
let dwell2 = 24n + 9 / (1.12 * f1)
let dwell3 = 24n + 9 / (1.25 * f1)
let dwell4 = 24n + 9 / (1.4 * f1)
let dwell5 = 24n + 9 / top
let stop = dwell1 + dwell2 + dwell3 + dwell4 + dwell5
let step = 1 / (50 * top)
alterparam dwell1 = $&dwell1
alterparam dwell2 = $&dwell2
alterparam dwell3 = $&dwell3
alterparam dwell4 = $&dwell4
alterparam dwell5 = $&dwell5
reset
tran $&step $&stop 0 $&step
wrdata band.dat v(clk_out) v(vctrl) v(vreg) v(vdd) v(osc)
echo "band_dwell1 = $&dwell1"
echo "band_dwell2 = $&dwell2"
echo "band_dwell3 = $&dwell3"
echo "band_dwell4 = $&dwell4"
echo "band_dwell5 = $&dwell5"
.endc
.end
