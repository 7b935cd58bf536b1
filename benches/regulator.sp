* regulator bench: supply rejection and control response with VCTRL as in lock
*------------------------------------------------------------------------------
* regulator.sp  supply rejection and control response at both window taps
*------------------------------------------------------------------------------
* VCTRL is the loop filter node, with the charge pump enabled and idle as in
* lock (up and down inactive, ratio 18, filter setting for N = 16 to 18). The
* loop holds VCTRL's DC level through the phase detector. Here a 1 Gohm
* resistor from a bench source stands in for that DC action only. It is about
* 190 times the impedance of C1 at 1 kHz, so it has no effect from 1 kHz up.
* The source is trimmed so that VCTRL sits at the tap despite the pump's
* leakage.
*
* .ac linearises vco with its ring frozen at the metastable point. A Norton
* make-up from regulator_ring.sp (a current and a resistor on VREG) gives the
* operating point the running ring's average current and r_vco.
*
* The .op prints the lumped figures of the supply equation, from twins of the
* two taps built on the vco's schematic (schematic.spice): device figures are
* per device, and a drawn vco's devices are renumbered. The drawn wiring on
* the equation's nodes is added from the extraction by the measurement. The bias cell,
* and the filter with the pump and their own bias cell, then run alone on
* their own supply for the equation's inputs from outside the regulator.
.include header.spice
.include cells.spice
.include schematic.spice
.include regulator_ring.inc

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param tap_low  = {0.57 * vdd}
.param tap_high = {0.71 * vdd}
.param hold     = 1g
.csparam target_low  = {tap_low}
.csparam target_high = {tap_high}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
* regulated ring with its neighbours as in lock, at one tap
.subckt regulator_tap vctrl vreg vdd vss band=5 makeup_current=0 makeup_resistance=1e12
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
* running ring's average, Norton make-up of the frozen ring
iload   vreg vss dc {makeup_current}
rload   vreg vss {makeup_resistance}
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
.subckt regulator_tap_twin vctrl vreg vdd vss band=5 makeup_current=0 makeup_resistance=1e12
xdut    vctrl band0 band1 band2 enable bias osc osc_b vreg vdd vss vco_schematic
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
* running ring's average, Norton make-up of the frozen ring
iload   vreg vss dc {makeup_current}
rload   vreg vss {makeup_resistance}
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
.ends regulator_tap_twin

xlow  vctrl_low  vreg_low  vdd 0 regulator_tap band={band_low}
+ makeup_current={makeup_current_low} makeup_resistance={makeup_resistance_low}
xhigh vctrl_high vreg_high vdd 0 regulator_tap band={band_high}
+ makeup_current={makeup_current_high} makeup_resistance={makeup_resistance_high}
xlow_twin  vctrl_low_twin  vreg_low_twin  vdd 0 regulator_tap_twin band={band_low}
+ makeup_current={makeup_current_low} makeup_resistance={makeup_resistance_low}
xhigh_twin vctrl_high_twin vreg_high_twin vdd 0 regulator_tap_twin band={band_high}
+ makeup_current={makeup_current_high} makeup_resistance={makeup_resistance_high}

* Outside the regulator, alone: the bias cell into its held regulator
* output, and at each tap the filter with the idle pump and its own bias cell
* into a held VCTRL. Each runs from its own supply source.
xalone_bias alone_enable alone_pump alone_bias alone_comparator alone_ladder alone_vdd 0 bias
renable_alone     alone_vdd alone_enable 1k
* pump, comparator and ladder bias inputs, diode voltage at 10 uA
rpump_alone       alone_pump 0 60k
rcomparator_alone alone_comparator 0 60k
rladder_alone     alone_ladder 0 60k

.subckt neighbours vctrl vdd vss
xbias   enable i_pump i_regulator i_comparator i_buffer vdd vss bias
xpump   up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd vss
+ charge_pump
xfilter vctrl r_select0 r_select1 precharge vdd vss loop_filter
* regulator, comparator and ladder bias inputs, diode voltage at 10 uA
rregulator  i_regulator vss 60k
rcomparator i_comparator vss 60k
rladder     i_buffer vss 60k
renable    vdd enable 1k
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
.ends neighbours

xalone_low  alone_vctrl_low  alone_vdd 0 neighbours
xalone_high alone_vctrl_high alone_vdd 0 neighbours

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply    vdd 0 dc {vdd} ac 0
vhold_low  hold_low 0 dc {tap_low}
rhold_low  hold_low vctrl_low {hold}
vhold_high hold_high 0 dc {tap_high}
rhold_high hold_high vctrl_high {hold}
vhold_low_twin  hold_low_twin 0 dc {tap_low}
rhold_low_twin  hold_low_twin vctrl_low_twin {hold}
vhold_high_twin hold_high_twin 0 dc {tap_high}
rhold_high_twin hold_high_twin vctrl_high_twin {hold}
* analysis stimulus only, open at DC
iinject_low  0 vctrl_low dc 0 ac 0
iinject_high 0 vctrl_high dc 0 ac 0

valone_supply     alone_vdd 0 dc {vdd} ac 0
valone_bias       alone_bias 0 dc 0.6 ac 0
valone_vctrl_low  alone_vctrl_low 0 dc {tap_low} ac 0
valone_vctrl_high alone_vctrl_high 0 dc {tap_high} ac 0

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VCTRL trimmed onto the taps against the pump's leakage
op
foreach pass 1 2
  foreach side low high
    let trimmed = @vhold_{$side}[dc] + target_{$side} - v(vctrl_{$side})
    alter vhold_{$side} dc = $&trimmed
    let trimmed = @vhold_{$side}_twin[dc] + target_{$side} - v(vctrl_{$side}_twin)
    alter vhold_{$side}_twin dc = $&trimmed
  end
  op
end
foreach side low high
  let vctrl_level = v(vctrl_{$side})
  let vreg_level = v(vreg_{$side})
  let replica_level = v(x{$side}.xdut.xregulator.replica)
  let gate_level = v(x{$side}.xdut.xregulator.gate)
  let bias_level = v(x{$side}.bias)
  let hold_offset = @vhold_{$side}[dc] - vctrl_level
  echo "vctrl_$side = $&vctrl_level"
  echo "vreg_$side = $&vreg_level"
  echo "replica_$side = $&replica_level"
  echo "gate_$side = $&gate_level"
  echo "bias_$side = $&bias_level"
  echo "hold_offset_$side = $&hold_offset"
end
let bias_level = v(xlow.bias)
set bias_held = $&bias_level
echo "* VCTRL hold sources trimmed by regulator.sp" > regulator_hold.inc
let hold_low = @vhold_low[dc]
let hold_high = @vhold_high[dc]
echo ".param hold_low = $&hold_low hold_high = $&hold_high" >> regulator_hold.inc
let vctrl_held_low = v(vctrl_low)
let vctrl_held_high = v(vctrl_high)
set vctrl_low_held = $&vctrl_held_low
set vctrl_high_held = $&vctrl_held_high

* Lumped figures of the supply equation. BSIM4's cgs, cgd and cgb are
* intrinsic and negative; the overlaps come separately.
foreach side low high
  set path = x{$side}_twin.xdut.xtwin_regulator
  foreach device m1 m2 m3 m4 m9
    set model = msky130_fd_pr__nfet_01v8_lvt
    let {$device}_gm   = @m.{$path}.x{$device}.{$model}[gm]
    let {$device}_gds  = @m.{$path}.x{$device}.{$model}[gds]
    let {$device}_gmbs = @m.{$path}.x{$device}.{$model}[gmbs]
    let {$device}_cgs  = @m.{$path}.x{$device}.{$model}[cgso] - @m.{$path}.x{$device}.{$model}[cgs]
    let {$device}_cgd  = @m.{$path}.x{$device}.{$model}[cgdo] - @m.{$path}.x{$device}.{$model}[cgd]
    let {$device}_cgb  = @m.{$path}.x{$device}.{$model}[cgbo] - @m.{$path}.x{$device}.{$model}[cgb]
    let {$device}_cdb  = @m.{$path}.x{$device}.{$model}[capbd]
  end
  foreach device m5 m6 m7 m8
    set model = msky130_fd_pr__pfet_01v8_lvt
    let {$device}_gm   = @m.{$path}.x{$device}.{$model}[gm]
    let {$device}_gds  = @m.{$path}.x{$device}.{$model}[gds]
    let {$device}_cgs  = @m.{$path}.x{$device}.{$model}[cgso] - @m.{$path}.x{$device}.{$model}[cgs]
    let {$device}_cgd  = @m.{$path}.x{$device}.{$model}[cgdo] - @m.{$path}.x{$device}.{$model}[cgd]
    let {$device}_cgb  = @m.{$path}.x{$device}.{$model}[cgbo] - @m.{$path}.x{$device}.{$model}[cgb]
    let {$device}_cdb  = @m.{$path}.x{$device}.{$model}[capbd]
  end
  foreach device m10 m11 m12 m13 m15
    set model = msky130_fd_pr__nfet_01v8
    let {$device}_gm   = @m.{$path}.x{$device}.{$model}[gm]
    let {$device}_gds  = @m.{$path}.x{$device}.{$model}[gds]
    let {$device}_cgs  = @m.{$path}.x{$device}.{$model}[cgso] - @m.{$path}.x{$device}.{$model}[cgs]
    let {$device}_cgd  = @m.{$path}.x{$device}.{$model}[cgdo] - @m.{$path}.x{$device}.{$model}[cgd]
    let {$device}_cgb  = @m.{$path}.x{$device}.{$model}[cgbo] - @m.{$path}.x{$device}.{$model}[cgb]
    let {$device}_cdb  = @m.{$path}.x{$device}.{$model}[capbd]
  end
  set model = msky130_fd_pr__pfet_01v8
  let m14_gds = @m.{$path}.xm14.{$model}[gds]
  let m14_cgd = @m.{$path}.xm14.{$model}[cgdo] - @m.{$path}.xm14.{$model}[cgd]
  let m14_cdb = @m.{$path}.xm14.{$model}[capbd]

  * amplifier: input gm, replica weight k, output conductance G1
  let gm_amplifier   = m2_gm + m4_gm
  let replica_weight = m4_gm / gm_amplifier
  let g_amplifier    = m2_gds + m4_gds + m6_gds + m14_gds

  * Supply and bias feed of the amplifier output, X held on VDD. Each pair's
  * tail moves with VDD through the drains' gds, and with the bias through
  * the tail's gm. Unequal drain voltages leave the two halves of a pair
  * with unequal gds and gm, and the mirror returns (1 + mirror_error) of its
  * diode's current, so both drives leave a current in X.
  let mirror_error = (m6_gm - m5_gm - m5_gds - m1_gds - m3_gds) / (m5_gm + m5_gds)
  let g_feed = 0
  let g_bias_feed = 0
  foreach pair 1 2
    if $pair = 1
      let diode_gds = m1_gds
      let output_gds = m2_gds
      let diode_source = m1_gm + m1_gmbs + m1_gds
      let output_source = m2_gm + m2_gmbs + m2_gds
      let tail_gm = m12_gm
      let tail_gds = m12_gds
    else
      let diode_gds = m3_gds
      let output_gds = m4_gds
      let diode_source = m3_gm + m3_gmbs + m3_gds
      let output_source = m4_gm + m4_gmbs + m4_gds
      let tail_gm = m13_gm
      let tail_gds = m13_gds
    end
    let tail_load = diode_source + output_source + tail_gds
    let tail_move = (diode_gds + output_gds) / tail_load
    let difference = diode_gds - output_gds - (diode_source - output_source) * tail_move
    let common = tail_gds * tail_move
    let g_feed = g_feed + difference + mirror_error * (common + difference) / 2
    let tail_move = -tail_gm / tail_load
    let difference = -(diode_source - output_source) * tail_move
    let common = -(diode_source + output_source) * tail_move
    let g_bias_feed = g_bias_feed + difference + mirror_error * (common + difference) / 2
  end

  * gate node X: to ground, to VCTRL, and to VDD (pass gates, mirror output, pull-up)
  let c_x         = m2_cdb + m4_cdb
  let c_x_control = m2_cgd + m4_cgd
  let c_gs        = m7_cgs + m7_cgb + m8_cgs + m8_cgb + m6_cdb + m6_cgd + m14_cdb + m14_cgd

  * pass device and its 1/M replica
  let gm_pass          = m7_gm
  let g_pass           = m7_gds
  let c_gd             = m7_cgd
  let c_db             = m7_cdb
  let gm_replica_pass  = m8_gm
  let g_replica_pass   = m8_gds
  let c_replica_gd     = m8_cgd
  let c_replica_db     = m8_cdb
  let replica_ratio    = m7_gm / m8_gm
  let g_replica_load   = m9_gm + m9_gds
  let c_replica        = m9_cgs + m9_cgb + m9_cdb + m3_cgs + m3_cgb + m3_cgd

  * VREG without the ring: C_decap, main input gate, wire
  let c_load = m10_cgs + m10_cgd + m10_cgb + m1_cgs + m1_cgb + m1_cgd
  let c_decap = m10_cgs + m10_cgd + m10_cgb

  * bias node: diode, tails' gates, standby switch
  let g_bias  = m11_gm + m11_gds + m15_gds
  let c_bias  = m11_cgs + m11_cgb + m11_cdb + m12_cgs + m12_cgb + m12_cgd + m13_cgs + m13_cgb + m13_cgd + m15_cdb

  * VCTRL side of the input pairs; their sources follow VCTRL in band
  let c_control = m2_cgb + m4_cgb

  foreach figure gm_amplifier replica_weight g_amplifier mirror_error g_feed g_bias_feed c_x c_x_control c_gs gm_pass g_pass c_gd c_db gm_replica_pass g_replica_pass c_replica_gd c_replica_db replica_ratio g_replica_load c_replica c_load c_decap g_bias c_bias c_control
    let value = {$figure}
    echo "{$figure}_$side = $&value"
  end
  let decap_vth = @m.{$path}.xm10.msky130_fd_pr__nfet_01v8[vth]
  let decap_overdrive = @m.{$path}.xm10.msky130_fd_pr__nfet_01v8[vgs] - decap_vth
  echo "decap_overdrive_$side = $&decap_overdrive"
end

* supply to VREG at both taps
alter vsupply ac = 1
ac dec 20 1k 100meg
foreach side low high
  let supply_db  = db(v(vreg_{$side}))
  let supply_deg = 180 / pi * cph(v(vreg_{$side}))
  let vctrl_db   = db(v(vctrl_{$side}))
  wrdata regulator_supply_{$side}.dat supply_db supply_deg vctrl_db
end
alter vsupply ac = 0

* VCTRL to VREG at both taps
alter iinject_low ac = 1
alter iinject_high ac = 1
ac dec 20 1k 1g
foreach side low high
  let control_db  = db(v(vreg_{$side}) / v(vctrl_{$side}))
  let control_deg = 180 / pi * cph(v(vreg_{$side}) / v(vctrl_{$side}))
  wrdata regulator_control_{$side}.dat control_db control_deg
end
alter iinject_low ac = 0
alter iinject_high ac = 0

* outside the regulator: bias feed, VCTRL feed and filter admittance
alter valone_bias dc = $bias_held
alter valone_vctrl_low dc = $vctrl_low_held
alter valone_vctrl_high dc = $vctrl_high_held
alter valone_supply ac = 1
ac dec 20 1k 100meg
let bias_feed_real = real(i(valone_bias))
let bias_feed_imag = imag(i(valone_bias))
wrdata regulator_bias_feed.dat bias_feed_real bias_feed_imag
foreach side low high
  let control_feed_real = real(i(valone_vctrl_{$side}))
  let control_feed_imag = imag(i(valone_vctrl_{$side}))
  wrdata regulator_control_feed_{$side}.dat control_feed_real control_feed_imag
end
alter valone_supply ac = 0
alter valone_vctrl_low ac = 1
alter valone_vctrl_high ac = 1
ac dec 20 1k 100meg
foreach side low high
  let filter_real = real(-i(valone_vctrl_{$side}))
  let filter_imag = imag(-i(valone_vctrl_{$side}))
  wrdata regulator_filter_{$side}.dat filter_real filter_imag
end
.endc
.end
