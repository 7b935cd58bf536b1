*------------------------------------------------------------------------------
* behavioural.spice  behavioural stand-ins for the leaf cells
*------------------------------------------------------------------------------
* Bench aids only, never part of a product netlist. Each subcircuit has the
* name and ports of the leaf it stands for, so a deck can swap any of them for
* the transistor cell. Supply-scaled levels follow v(vdd, vss); the XSPICE
* bridges use the parameter vdd and ground, so benches tie vss to ground.
* XSPICE gates and bridges default to 1 ns of delay: every delay is set here.

.func logic(level, supply) {0.5 * (1 + tanh(40 * (level / supply - 0.5)))}

*------------------------------------------------------------------------------
* pfd: tri-state detector, 0.3 ns reset delay, 1 ns window flag
*------------------------------------------------------------------------------
* reset_b is not modelled: the aid's loop runs with it high
.subckt pfd ref feedback reset_b up up_b down down_b in_window vdd vss
.model pfd_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30e-12 t_fall=30e-12)
.model pfd_flop d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_reset d_and(rise_delay=0.3e-9 fall_delay=1e-12)
.model pfd_gate d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_late d_buffer(rise_delay=1e-9 fall_delay=1e-9)
.model pfd_invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_high d_pullup(load=1e-12)
asense [ref feedback] [ref_d feedback_d] pfd_sense
* flops set by the edges, cleared together
aup_flop one_d ref_d null reset_d up_d up_b_d pfd_flop
adown_flop one_d feedback_d null reset_d down_d down_b_d pfd_flop
aone one_d pfd_high
areset [up_d down_d] reset_d pfd_reset
* pulse still high 1 ns after it began clears the flag
aeither [up_d down_d] either_d pfd_gate
alate either_d late_d pfd_late
aend either_d end_d pfd_invert
awindow late_d end_d null null wide_d in_window_d pfd_flop
adrive [up_d up_b_d down_d down_b_d in_window_d] [up up_b down down_b in_window] pfd_drive
.ends pfd

*------------------------------------------------------------------------------
* charge_pump: ratio times Iu, Iu from the bias current
*------------------------------------------------------------------------------
.subckt charge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 bias enable vctrl vdd vss
* diode-like bias sink, 0.58 V at 7.2 uA
rbias bias vss 80k
* Iu = bias current / 15
bunit unit vss v = v(bias, vss) / 80k / 15 * logic(v(enable, vss), v(vdd, vss))
+ * (logic(v(ratio0, vss), v(vdd, vss)) + 2 * logic(v(ratio1, vss), v(vdd, vss))
+ + 4 * logic(v(ratio2, vss), v(vdd, vss)) + 8 * logic(v(ratio3, vss), v(vdd, vss))
+ + 16 * logic(v(ratio4, vss), v(vdd, vss)))
* sources fade 0.1 V from the rails
bsource vdd vctrl i = v(unit) * logic(v(up, vss), v(vdd, vss)) * tanh(max(v(vdd, vctrl), 0) / 0.1)
bsink vctrl vss i = v(unit) * logic(v(down, vss), v(vdd, vss)) * tanh(max(v(vctrl, vss), 0) / 0.1)
.ends charge_pump

*------------------------------------------------------------------------------
* loop_filter: four R, C1, C2 settings, R bypassed in precharge
*------------------------------------------------------------------------------
.subckt loop_filter vctrl r_select0 r_select1 precharge vdd vss
.model filter_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
.model filter_bypass sw(vt={vdd/2} vh=0.1 ron=10 roff=1e12)
bselect0 select0 vss v = (1 - logic(v(r_select0, vss), v(vdd, vss))) * (1 - logic(v(r_select1, vss), v(vdd, vss)))
bselect1 select1 vss v = logic(v(r_select0, vss), v(vdd, vss)) * (1 - logic(v(r_select1, vss), v(vdd, vss)))
bselect2 select2 vss v = (1 - logic(v(r_select0, vss), v(vdd, vss))) * logic(v(r_select1, vss), v(vdd, vss))
bselect3 select3 vss v = logic(v(r_select0, vss), v(vdd, vss)) * logic(v(r_select1, vss), v(vdd, vss))
* N = 10 to 11
sseries0 vctrl top0 select0 vss filter_switch
rseries0 top0 zero0 24k
sbypass0 top0 zero0 precharge vss filter_bypass
cseries0 zero0 vss 19.0p
sshunt0 vctrl shunt0 select0 vss filter_switch
cshunt0 shunt0 vss 0.95p
* N = 12 to 13
sseries1 vctrl top1 select1 vss filter_switch
rseries1 top1 zero1 20k
sbypass1 top1 zero1 precharge vss filter_bypass
cseries1 zero1 vss 22.8p
sshunt1 vctrl shunt1 select1 vss filter_switch
cshunt1 shunt1 vss 1.14p
* N = 14 to 15
sseries2 vctrl top2 select2 vss filter_switch
rseries2 top2 zero2 17k
sbypass2 top2 zero2 precharge vss filter_bypass
cseries2 zero2 vss 26.8p
sshunt2 vctrl shunt2 select2 vss filter_switch
cshunt2 shunt2 vss 1.34p
* N = 16 to 18
sseries3 vctrl top3 select3 vss filter_switch
rseries3 top3 zero3 15k
sbypass3 top3 zero3 precharge vss filter_bypass
cseries3 zero3 vss 30.4p
sshunt3 vctrl shunt3 select3 vss filter_switch
cshunt3 shunt3 vss 1.52p
.ends loop_filter

*------------------------------------------------------------------------------
* vco: follower regulator, phase integrator, 15% band steps
*------------------------------------------------------------------------------
* f = 900 MHz * 1.15^(band - 4) * (vreg / 1.15 V)^1.15, so K_vco = 0.9 GHz/V
* at 900 MHz in band 4; the ring swings from vss to vreg
.subckt vco vctrl band0 band1 band2 enable bias osc osc_b vreg vdd vss
rbias bias vss 60k
* regulator: 4 ns pole, 40 MHz
bregulate regulated vss v = v(vctrl, vss) * logic(v(enable, vss), v(vdd, vss))
rregulate regulated vreg 50
cdecouple vreg vss 80p
bband band vss v = logic(v(band0, vss), v(vdd, vss)) + 2 * logic(v(band1, vss), v(vdd, vss))
+ + 4 * logic(v(band2, vss), v(vdd, vss))
bfrequency frequency vss v = 900e6 * pow(1.15, v(band) - 4) * pow(max(v(vreg, vss), 1e-3) / 1.15, 1.15)
* phase in cycles: 1 pF charged by 1 pA per Hz, from zero at time 0
bphase vss phase i = time > 0 ? 1e-12 * v(frequency) : 0
cphase phase vss 1p
rphase phase vss 1e15
bosc osc_source vss v = v(vreg, vss) * 0.5 * (1 + tanh(12 * sin(2 * pi * v(phase))))
bosc_b osc_b_source vss v = v(vreg, vss) * 0.5 * (1 - tanh(12 * sin(2 * pi * v(phase))))
rosc osc_source osc 200
rosc_b osc_b_source osc_b 200
.ends vco

*------------------------------------------------------------------------------
* output_buffer: differential shift to vdd, two outputs, clk_out gated by locked
*------------------------------------------------------------------------------
.subckt output_buffer osc osc_b vreg enable locked clk_out clk_div vdd vss
bout out_source vss v = v(vdd, vss) * logic(v(enable, vss), v(vdd, vss)) * logic(v(locked, vss), v(vdd, vss))
+ * 0.5 * (1 + tanh(8 * v(osc, osc_b) / max(v(vreg, vss), 0.1)))
rout out_source clk_out 100
bdiv div_source vss v = v(vdd, vss) * logic(v(enable, vss), v(vdd, vss))
+ * 0.5 * (1 + tanh(8 * v(osc, osc_b) / max(v(vreg, vss), 0.1)))
rdiv div_source clk_div 100
cdiv clk_div vss 10f
.ends output_buffer

*------------------------------------------------------------------------------
* divider: divide by N = 10 to 18 from ratio, start on reset_b
*------------------------------------------------------------------------------
.subckt divider clk_div ratio0 ratio1 ratio2 ratio3 ratio4 reset_b feedback vdd vss
.model divider_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model divider_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30e-12 t_fall=30e-12)
.model divider_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model divider_merge d_or(rise_delay=1e-12 fall_delay=1e-12)
.model divide10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide11 d_fdiv(div_factor=11 high_cycles=5 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide12 d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide13 d_fdiv(div_factor=13 high_cycles=6 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide14 d_fdiv(div_factor=14 high_cycles=7 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide15 d_fdiv(div_factor=15 high_cycles=7 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide17 d_fdiv(div_factor=17 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model divide18 d_fdiv(div_factor=18 high_cycles=9 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
asense [clk_div reset_b ratio0 ratio1 ratio2 ratio3 ratio4] [clock_d run_d r0 r1 r2 r3 r4] divider_sense
* counters hold their start count while reset_b is low
agate [clock_d run_d] counted_d divider_gate
adivide10 counted_d q10 divide10
adivide11 counted_d q11 divide11
adivide12 counted_d q12 divide12
adivide13 counted_d q13 divide13
adivide14 counted_d q14 divide14
adivide15 counted_d q15 divide15
adivide16 counted_d q16 divide16
adivide17 counted_d q17 divide17
adivide18 counted_d q18 divide18
* ratio decode picks one counter
apick10 [q10 ~r4 r3 ~r2 r1 ~r0] p10 divider_gate
apick11 [q11 ~r4 r3 ~r2 r1 r0] p11 divider_gate
apick12 [q12 ~r4 r3 r2 ~r1 ~r0] p12 divider_gate
apick13 [q13 ~r4 r3 r2 ~r1 r0] p13 divider_gate
apick14 [q14 ~r4 r3 r2 r1 ~r0] p14 divider_gate
apick15 [q15 ~r4 r3 r2 r1 r0] p15 divider_gate
apick16 [q16 r4 ~r3 ~r2 ~r1 ~r0] p16 divider_gate
apick17 [q17 r4 ~r3 ~r2 ~r1 r0] p17 divider_gate
apick18 [q18 r4 ~r3 ~r2 r1 ~r0] p18 divider_gate
amerge [p10 p11 p12 p13 p14 p15 p16 p17 p18] out_d divider_merge
adrive [out_d] [feedback] divider_drive
.ends divider

*------------------------------------------------------------------------------
* bias: four unit currents sourced from vdd
*------------------------------------------------------------------------------
.subckt bias enable i_pump i_regulator i_comparator i_buffer vdd vss
bpump vdd i_pump i = 7.2u * logic(v(enable, vss), v(vdd, vss)) * tanh(max(v(vdd, i_pump), 0) / 0.1)
bregulator vdd i_regulator i = 10u * logic(v(enable, vss), v(vdd, vss)) * tanh(max(v(vdd, i_regulator), 0) / 0.1)
bcomparator vdd i_comparator i = 10u * logic(v(enable, vss), v(vdd, vss)) * tanh(max(v(vdd, i_comparator), 0) / 0.1)
bbuffer vdd i_buffer i = 10u * logic(v(enable, vss), v(vdd, vss)) * tanh(max(v(vdd, i_buffer), 0) / 0.1)
.ends bias

*------------------------------------------------------------------------------
* ladder_dac: taps 0.47 to 0.77 VDD, 100 kHz filter, precharge drive
*------------------------------------------------------------------------------
.subckt ladder_dac dac0 dac1 dac2 dac3 enable precharge bias v_high v_dac vctrl vdd vss
rbias bias vss 60k
bcode code vss v = logic(v(dac0, vss), v(vdd, vss)) + 2 * logic(v(dac1, vss), v(vdd, vss))
+ + 4 * logic(v(dac2, vss), v(vdd, vss)) + 8 * logic(v(dac3, vss), v(vdd, vss))
bhigh high_source vss v = 0.71 * v(vdd, vss)
rhigh high_source v_high 160k
chigh v_high vss 10p
bdac dac_source vss v = (0.47 + 0.02 * v(code)) * v(vdd, vss)
rdac dac_source v_dac 160k
cdac v_dac vss 10p
* 2 kohm drive, at most 200 uA, while precharge and enable are high
bprecharge vdd vctrl i = logic(v(precharge, vss), v(vdd, vss)) * logic(v(enable, vss), v(vdd, vss))
+ * 200u * tanh(v(v_dac, vctrl) / 0.4)
.ends ladder_dac

*------------------------------------------------------------------------------
* window_comparator: continuous comparisons, strobe ignored
*------------------------------------------------------------------------------
.subckt window_comparator vctrl v_high v_dac strobe enable bias above_high above_dac vdd vss
rbias bias vss 60k
bhigh high_source vss v = v(vdd, vss) * logic(v(enable, vss), v(vdd, vss)) * 0.5 * (1 + tanh(v(vctrl, v_high) / 5m))
rhigh high_source above_high 1k
bdac dac_source vss v = v(vdd, vss) * logic(v(enable, vss), v(vdd, vss)) * 0.5 * (1 + tanh(v(vctrl, v_dac) / 5m))
rdac dac_source above_dac 1k
.ends window_comparator
