* loop aid: behavioural loop at N = 18, started 1 ns off phase
*------------------------------------------------------------------------------
* loop_behavioural.sp  behavioural loop at N = 18
*------------------------------------------------------------------------------
* Bench aid, not a signoff bench: the reference, divider start and
* measurement of loop.sp on the behavioural stand-ins (band 4, VCTRL preset
* by .ic), to check the bench and its timing before transistors.
.param vdd=1.8
.include didfabricpll.spice
.include behavioural.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xpll ref clk_out vreg in_window above_high above_dac feedback
+ ratio0 ratio1 ratio2 ratio3 ratio4 band0 band1 band2 r_select0 r_select1
+ dac0 dac1 dac2 dac3 enable precharge strobe reset_b locked vdd 0 didfabricpll
* fabric load
cload clk_out 0 200f

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd}
vlogic high 0 dc {vdd}
* 50 MHz reference, 100 ps edges through 50 ohm; the control step sets its
* first edge 1 ns before the divider's
vreference reference_source 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)
rreference reference_source ref 50
* N = 18, band 4, r_select 3, dac 8
rratio4 ratio4 high 1k
rratio3 ratio3 0 1k
rratio2 ratio2 0 1k
rratio1 ratio1 high 1k
rratio0 ratio0 0 1k
rband2 band2 high 1k
rband1 band1 0 1k
rband0 band0 0 1k
rr_select1 r_select1 high 1k
rr_select0 r_select0 high 1k
rdac3 dac3 high 1k
rdac2 dac2 0 1k
rdac1 dac1 0 1k
rdac0 dac0 0 1k
renable enable high 1k
* locked high, so clk_out runs: pll_control is not in this deck
rlocked locked high 1k
rprecharge precharge 0 1k
rstrobe strobe 0 1k
* divider start
vreset reset_source 0 pwl(0 0 20.0n 0 20.05n {vdd})
rreset reset_source reset_b 1k
* control voltage preset 15 mV under its lock value
.ic v(xpll.vctrl)=1.135

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
save v(ref) v(feedback) v(clk_out) v(xpll.vctrl) v(vdd) i(vsupply)
* settings, as loop.sp logs them
echo band = 4
echo band_found = 1
echo vctrl_preset_v = 1.135
* first divider edge, reference held off
tran 10p 30n 0 10p
let supply = v(vdd)[0]
let half_supply = supply / 2
meas tran divider_start when v(feedback)=$&half_supply rise=1
* reference edge crosses half supply 1 ns before it
let reference_delay = divider_start - 1n - 50p
alter @vreference[pulse] = [ 0 $&supply $&reference_delay 100p 100p 9.9n 20n ]
tran 10p 2u 0 10p
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(feedback) v(clk_out) v(xpll.vctrl) v(vdd) i(vsupply)
.endc
.end
