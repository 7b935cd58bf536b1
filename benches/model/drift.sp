* model bench, ring frequency from its start at the lock voltage
*------------------------------------------------------------------------------
* drift.sp  clk_out frequency after the ring starts, VCTRL held
*------------------------------------------------------------------------------
* The ring starts at t = 0 from the operating point, as it does in the loop
* bench, and runs as long as the loop bench's last run. The band bank's off
* units are left floating by their switches, and their nodes settle over
* microseconds after the ring starts, so the frequency at a held VCTRL
* creeps by 0.1 to 0.4%.
.include header.spice
.include cells.spice
.include point.spice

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

* one ring node held low at the operating point, as in the loop bench
.ic v(xvco.xring.ring_a)=0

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
vcontrol control_source 0 dc {vcontrol}
rcontrol control_source vctrl 100

* run length for the control block
vstop_reader stop_reader 0 dc {drift_stop}

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* 50 steps a cycle at 900 MHz, as in the loop bench
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* KLU: 16% less CPU than the default solver (doc/ci_time.md, 3.6)
option klu
* only the written vectors, to spare memory and time
save v(clk_out) v(vdd)
let stop = @vstop_reader[dc]
tran 22p $&stop 0 22p
wrdata drift.dat v(clk_out) v(vdd)
.endc
.end
