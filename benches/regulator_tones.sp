* regulator bench: VREG ripple from supply tones with the ring running
*------------------------------------------------------------------------------
* regulator_tones.sp  VREG ripple from 20 and 100 MHz tones at both taps
*------------------------------------------------------------------------------
* The circuit at each tap is that of regulator.sp, with the ring running in
* the band of regulator_ring.sp and VCTRL held on its tap by the trimmed
* 1 Gohm hold of regulator.sp. Both 25 mV tones run at once. The measured
* window holds whole periods of both, so each is separated from the other and
* from the ring's own ripple.
.include header.spice
.include cells.spice
.include regulator_ring.inc
.include regulator_hold.inc

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param tone = 0.025
.param hold = 1g

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* regulated ring with its neighbours as in lock, at one tap
.subckt regulator_tap vctrl vreg osc vdd vss band=5
xdut    vctrl band0 band1 band2 enable bias osc osc_b vreg vdd vss vco
xbuffer osc osc_b vreg enable locked clk_out clk_div vdd vss output_buffer
cclk_out clk_out vss 200f
cclk_div clk_div vss 10f
xbias   enable i_pump bias i_comparator i_buffer vdd vss bias
* comparator and ladder bias inputs, diode voltage at 10 uA
rcomparator i_comparator vss 60k
rladder     i_buffer vss 60k
xpump   up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd vss
+ charge_pump
xfilter vctrl r_select0 r_select1 precharge vdd vss loop_filter
* logic inputs from the logic supply through 1k: enabled, clk_out running,
* pump idle, N = 18
renable    vdd enable 1k
rlocked    vdd locked 1k
rup        up vss 1k
rup_b      vdd up_b 1k
rdown      down vss 1k
rdown_b    vdd down_b 1k
rratio0    ratio0 vss 1k
rratio1    vdd ratio1 1k
rratio2    ratio2 vss 1k
rratio3    ratio3 vss 1k
rratio4    vdd ratio4 1k
rselect0   vdd r_select0 1k
rselect1   vdd r_select1 1k
rprecharge precharge vss 1k
* band bits, an open pull-up or pull-down where the bit is the other value
rband0_up   vdd band0 {1k + (1 - (band - 2 * floor(band / 2))) * 1e12}
rband0_down band0 vss {1k + (band - 2 * floor(band / 2)) * 1e12}
rband1_up   vdd band1 {1k + (1 - (floor(band / 2) - 2 * floor(band / 4))) * 1e12}
rband1_down band1 vss {1k + (floor(band / 2) - 2 * floor(band / 4)) * 1e12}
rband2_up   vdd band2 {1k + (1 - floor(band / 4)) * 1e12}
rband2_down band2 vss {1k + floor(band / 4) * 1e12}
.ends regulator_tap

xlow  vctrl_low  vreg_low  osc_low  vdd 0 regulator_tap band={band_low}
xhigh vctrl_high vreg_high osc_high vdd 0 regulator_tap band={band_high}

* Each ring starts from a defined edge, not its metastable point
.ic v(xlow.xdut.xring.ring_a)=0 v(xhigh.xdut.xring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply    supply_mid 0 dc {vdd} sin({vdd} {tone} 20meg)
vtone      vdd supply_mid dc 0 sin(0 {tone} 100meg)
vhold_low  hold_low 0 dc {hold_low}
rhold_low  hold_low vctrl_low {hold}
vhold_high hold_high 0 dc {hold_high}
rhold_high hold_high vctrl_high {hold}

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* 40 ns for the regulator to settle on the running ring, then 100 ns. The
* ripple is measured, not the ring's frequency, and a 40 ps step limit gave
* it within 0.1 dB of a 20 ps limit at tt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* KLU: 97 against 113 CPU s at tt, the ripple within 0.03 dB
option klu
tran 20p 140n 0 40p
wrdata regulator_tones.dat v(vdd) v(vreg_low) v(vctrl_low) v(osc_low) v(vreg_high) v(vctrl_high) v(osc_high)
.endc
.end
