* model bench, regulator responses and output noise in lock
*------------------------------------------------------------------------------
* regulator.sp  regulator responses and output noise, VCTRL as in lock
*------------------------------------------------------------------------------
* .ac linearises the vco at its operating point, where the ring is frozen at
* its metastable point and draws less than its running average. As in the
* regulator bench, iload sinks the difference from VREG (load_makeup, from
* ring_load.sp: two running rings at VCTRL +- 25 mV, less a frozen one).
* VCTRL sits on the filter with the pump, PFD, ladder buffer and comparators
* as in lock; a 1 Mohm source only sets its DC level. It shunts the filter
* below about 5 kHz, under the loop's band, and holds VCTRL within a
* millivolt of the operating point against the blocks' leakage, which moved
* it by 40 mV through 100 Mohm at ss_hot. The vco is its schematic
* (schematic.spice), also where it is drawn: device noise and the pass
* current are per device, and the drawn vco's devices are renumbered.
.include header.spice
.include cells.spice
.include schematic.spice
.include point.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco_schematic
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric  clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f

xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
xpfd ref feedback reset_b up up_b down down_b in_window vdd 0 pfd
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0
+ charge_pump
xloop_filter vctrl r_select0 r_select1 precharge vdd 0 loop_filter
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xwindow_comparator vctrl v_high v_dac strobe enable i_comparator above_high above_dac vdd 0
+ window_comparator
* logic inputs, estimated
cin_window  in_window  0 5f
cabove_high above_high 0 5f
cabove_dac  above_dac  0 5f

* running-current make-up
iload vreg 0 dc {load_makeup}

* Straight to gmin stepping: at ss_hot the direct Newton solve of the .noise
* operating point failed, and the transient operating point that then stood
* in left the regulator idle, 20 times too quiet.
* 1 pS from every node to ground (gshunt), and VCTRL and VREG started at the
* operating VCTRL. The .noise operating point, whose devices carry their
* inner drain and source nodes, failed dynamic gmin stepping at ss_hot
* without them, and true gmin stepping then settled with the ring off its
* metastable point and 2.5 times the pass current. The control block prints
* the pass current of every analysis, and the bench checks they agree.
.options noopiter gshunt=1e-12
.nodeset v(vctrl)={vcontrol} v(vreg)={vcontrol}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply    vdd 0 dc {vdd} ac 0
vcontrol   control_source 0 dc {vcontrol} ac 0
rcontrol   control_source vctrl 1meg
venable    enable_source 0 dc {vdd}
renable    enable_source enable 1k
* in lock: the divider runs, so reset_b is high, and locked is high, so
* clk_out runs; pll_control is not in this deck
rreset_b   enable_source reset_b 1k
rlocked    enable_source locked 1k
vband0     band0_source 0 dc {vdd * (band - 2 * floor(band / 2))}
rband0     band0_source band0 1k
vband1     band1_source 0 dc {vdd * (floor(band / 2) - 2 * floor(band / 4))}
rband1     band1_source band1 1k
vband2     band2_source 0 dc {vdd * floor(band / 4)}
rband2     band2_source band2 1k
* PFD idle between reference edges, as in lock
vref       ref_source 0 dc 0
rref       ref_source ref 50
vfeedback  feedback_source 0 dc 0
rfeedback  feedback_source feedback 50
* N = 18 and filter setting 3, no precharge, no strobe, DAC at tap 8
rratio0    ratio0 0 1k
rratio1    vdd ratio1 1k
rratio2    ratio2 0 1k
rratio3    ratio3 0 1k
rratio4    vdd ratio4 1k
rselect0   vdd r_select0 1k
rselect1   vdd r_select1 1k
rprecharge precharge 0 1k
rstrobe    strobe 0 1k
rdac0      dac0 0 1k
rdac1      dac1 0 1k
rdac2      dac2 0 1k
rdac3      vdd dac3 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, pass current of each analysis
op
let point_vctrl = v(vctrl)
let point_vreg = v(vreg)
let pass = @m.xvco.xtwin_regulator.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
echo "regulator_point_vctrl = $&point_vctrl"
echo "regulator_point_vreg = $&point_vreg"
echo "regulator_pass_op = $&pass"

* supply to VREG and VCTRL
alter vsupply ac = 1
ac dec 20 1k 1g
let pass = @m.xvco.xtwin_regulator.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
echo "regulator_pass_supply = $&pass"
let supply_vreg_real  = real(v(vreg) / v(vdd))
let supply_vreg_imag  = imag(v(vreg) / v(vdd))
let supply_vctrl_real = real(v(vctrl) / v(vdd))
let supply_vctrl_imag = imag(v(vctrl) / v(vdd))
wrdata regulator_supply.dat supply_vreg_real supply_vreg_imag supply_vctrl_real supply_vctrl_imag

* VCTRL to VREG
alter vsupply ac = 0
alter vcontrol ac = 1
ac dec 20 1k 1g
let pass = @m.xvco.xtwin_regulator.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
echo "regulator_pass_control = $&pass"
let control_real = real(v(vreg) / v(vctrl))
let control_imag = imag(v(vreg) / v(vctrl))
wrdata regulator_control.dat control_real control_imag

* VREG noise, every device's share in V/rtHz
noise v(vreg) vcontrol dec 10 1k 1g 1
let pass = @m.xvco.xtwin_regulator.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
echo "regulator_pass_noise = $&pass"
setplot previous
wrdata regulator_noise.dat all
.endc
.end
