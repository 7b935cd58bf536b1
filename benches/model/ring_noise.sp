* model bench, ring node noise current at points of its cycle
*------------------------------------------------------------------------------
* ring_noise.sp  .noise and capacitance of ring node b, ring held
*------------------------------------------------------------------------------
* The three ring nodes are held at the voltages of twelve points of the
* running cycle (ring_points.spice, from isf.sp) and VREG at its mean, and
* .noise gives the noise current that the devices drive into node b at each
* point. The held nodes are the cyclostationary bias; the holding sources
* are noiseless. The ring is the vco schematic's (schematic.spice), also
* where the vco is drawn: device noise is per device, and a drawn ring can't
* be held apart from its regulator.
.include header.spice
.include cells.spice
.include schematic.spice
.include point.spice
.include ring_points.spice

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xring vreg band0 band1 band2 enable osc osc_b vdd 0 ring_schematic
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric  clk_out 0 200f
* divider input, estimated
cdivider clk_div 0 10f

* the cycle point, 0 to 11, selects the held voltages
vphase phase 0 dc 0
bhold_a xring.ring_a 0 v = pwl(v(phase), 0,{a0}, 1,{a1}, 2,{a2}, 3,{a3}, 4,{a4}, 5,{a5},
+                                        6,{a6}, 7,{a7}, 8,{a8}, 9,{a9}, 10,{a10}, 11,{a11})
bhold_b hold_b 0 v = pwl(v(phase), 0,{b0}, 1,{b1}, 2,{b2}, 3,{b3}, 4,{b4}, 5,{b5},
+                                 6,{b6}, 7,{b7}, 8,{b8}, 9,{b9}, 10,{b10}, 11,{b11})
bhold_c xring.ring_c 0 v = pwl(v(phase), 0,{c0}, 1,{c1}, 2,{c2}, 3,{c3}, 4,{c4}, 5,{c5},
+                                        6,{c6}, 7,{c7}, 8,{c8}, 9,{c9}, 10,{c10}, 11,{c11})
* node b's current, sensed as a voltage for .noise
vsense  hold_b xring.ring_b dc 0 ac 1
hsense  sense 0 vsense 1

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vdd 0 dc {vdd}
vregulated vreg 0 dc {ring_vreg}
renable  vdd enable 1k
* locked high, so clk_out runs as in lock: pll_control is not in this deck
rlocked  vdd locked 1k
vband0   band0_source 0 dc {vdd * (band - 2 * floor(band / 2))}
rband0   band0_source band0 1k
vband1   band1_source 0 dc {vdd * (floor(band / 2) - 2 * floor(band / 4))}
rband1   band1_source band1 1k
vband2   band2_source 0 dc {vdd * floor(band / 4)}
rband2   band2_source band2 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* 1 Tohm from every node to ground: with the ring held mid-edge at ss_hot
* the clk_out gate's flip-flops and latch left the noise analysis without a
* DC solution (transient op); the shunts moved the admittances and noise by
* at most 0.03% at tt
.options rshunt=1e12

* Admittance of node b (its capacitance), then its noise current in A/rtHz
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach point 0 1 2 3 4 5 6 7 8 9 10 11
  alter vphase dc = $point
  ac dec 10 1meg 1g
  let admittance_real = real(-i(vsense))
  let admittance_imag = imag(-i(vsense))
  wrdata ring_noise_admittance{$point}.dat admittance_real admittance_imag
  noise v(sense) vsense dec 10 1k 10g
  setplot previous
  wrdata ring_noise_current{$point}.dat onoise_spectrum
end
.endc
.end
