* regulator supply rejection and control response, small signal
*------------------------------------------------------------------------------
* regulator.sp  supply rejection and control response of the regulator
*------------------------------------------------------------------------------
* .ac linearises vco at its operating point, where the ring is frozen at its
* metastable point. The frozen ring draws far less than the running ring's
* average, which would starve the replica input pair, so iload makes up the
* difference: a short transient of two rings alone at VCTRL +- step gives the
* running average and r_vco first. The small signal stays the frozen ring's.
* regulator_tones.sp checks the same rejection with the ring running.
.include header.spice
.include cells.spice

.param vcontrol = 1.19
.param step     = 0.025
.param code0    = 1
.param code1    = 0
.param code2    = 1

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xdut vctrl band0 band1 band2 enable bias osc osc_b vreg vdd 0 vco

* bias cell, with the other blocks' outputs left open
xbias enable i_pump bias i_comparator i_buffer vdd 0 bias

* next stage, with the fabric load and the divider input
xbuffer osc osc_b vreg enable clk_out clk_div vdd 0 output_buffer
cclk_out clk_out 0 200f
cclk_div clk_div 0 10f

* running-current make-up, set by the control block
iload vreg 0 dc 0

* frozen ring and buffer alone on an ideal VREG, for their admittance
xprobe        probe band0 band1 band2 enable probe_osc probe_osc_b vdd 0 ring
xprobe_buffer probe_osc probe_osc_b probe enable probe_clk probe_div vdd 0 output_buffer
cprobe_clk    probe_clk 0 200f
cprobe_div    probe_div 0 10f
vprobe        probe 0 dc {vcontrol} ac 0

* running rings and buffers alone on ideal VREG steps, for r_vco
xlow         low band0 band1 band2 start low_osc low_osc_b vdd 0 ring
xlow_buffer  low_osc low_osc_b low start low_clk low_div vdd 0 output_buffer
clow_clk     low_clk 0 200f
clow_div     low_div 0 10f
vlow         low 0 dc {vcontrol - step}
xhigh        high band0 band1 band2 start high_osc high_osc_b vdd 0 ring
xhigh_buffer high_osc high_osc_b high start high_clk high_div vdd 0 output_buffer
chigh_clk    high_clk 0 200f
chigh_div    high_div 0 10f
vhigh        high 0 dc {vcontrol + step}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply  vdd 0 dc {vdd} ac 0
vcontrol control_source 0 dc {vcontrol} ac 0
rcontrol control_source vctrl 10k
cfilter  vctrl 0 30p
venable  enable_source 0 dc {vdd}
renable  enable_source enable 1k
vstart   start_source 0 pwl(0 0 1n 0 1.1n {vdd})
rstart   start_source start 1k
vband0   band0_source 0 dc {code0 * vdd}
rband0   band0_source band0 1k
vband1   band1_source 0 dc {code1 * vdd}
rband1   band1_source band1 1k
vband2   band2_source 0 dc {code2 * vdd}
rband2   band2_source band2 1k

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* running ring average over whole cycles
tran 20p 40n 0 20p
let threshold  = @vprobe[dc] / 2
let step_value = (@vhigh[dc] - @vlow[dc]) / 2
meas tran low_first  when v(low_osc)=$&threshold  rise=4
meas tran low_last   when v(low_osc)=$&threshold  rise=20
meas tran high_first when v(high_osc)=$&threshold rise=4
meas tran high_last  when v(high_osc)=$&threshold rise=20
meas tran low_current  avg i(vlow)  from=$&low_first  to=$&low_last
meas tran high_current avg i(vhigh) from=$&high_first to=$&high_last
* frozen ring current, then the make-up
op
let running_current    = -(tran1.low_current + tran1.high_current) / 2
let running_resistance = 2 * tran1.step_value / (tran1.low_current - tran1.high_current)
let ring_mhz           = 32e-6 / (tran1.high_last - tran1.high_first + tran1.low_last - tran1.low_first)
let frozen_current     = -i(vprobe)
let load_makeup        = running_current - frozen_current
print running_current running_resistance ring_mhz frozen_current load_makeup
alter iload dc = $&load_makeup
op

* operating point for the equation
let v_vreg       = v(vreg)
let v_replica    = v(xdut.xregulator.replica)
let m7_id        = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[id]
let gate_wire    = @c.xdut.xregulator.cw1[capacitance]
let replica_wire = @c.xdut.xregulator.cw2[capacitance]
let control_resistance = @rcontrol[resistance]
let control_cap  = @cfilter[capacitance]
print v_vreg v_replica m7_id gate_wire replica_wire control_resistance control_cap
* m1
let m1_gm       = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let m1_gds      = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let m1_gmbs     = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let m1_cgs      = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs]
let m1_cgd      = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd]
let m1_cgb      = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[cgb]
let m1_cgso     = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[cgso]
let m1_cgdo     = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let m1_cgbo     = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let m1_capbd    = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m1_capbs    = @m.xdut.xregulator.xm1.msky130_fd_pr__nfet_01v8_lvt[capbs]
print m1_gm m1_gds m1_gmbs m1_cgs m1_cgd m1_cgb m1_cgso m1_cgdo m1_cgbo m1_capbd m1_capbs
* m2
let m2_gm       = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let m2_gds      = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let m2_gmbs     = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let m2_cgs      = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[cgs]
let m2_cgd      = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[cgd]
let m2_cgb      = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[cgb]
let m2_cgso     = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[cgso]
let m2_cgdo     = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let m2_cgbo     = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let m2_capbd    = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m2_capbs    = @m.xdut.xregulator.xm2.msky130_fd_pr__nfet_01v8_lvt[capbs]
print m2_gm m2_gds m2_gmbs m2_cgs m2_cgd m2_cgb m2_cgso m2_cgdo m2_cgbo m2_capbd m2_capbs
* m3
let m3_gm       = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
let m3_gds      = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
let m3_gmbs     = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let m3_cgs      = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[cgs]
let m3_cgd      = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[cgd]
let m3_cgb      = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[cgb]
let m3_cgso     = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[cgso]
let m3_cgdo     = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let m3_cgbo     = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let m3_capbd    = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m3_capbs    = @m.xdut.xregulator.xm3.msky130_fd_pr__nfet_01v8_lvt[capbs]
print m3_gm m3_gds m3_gmbs m3_cgs m3_cgd m3_cgb m3_cgso m3_cgdo m3_cgbo m3_capbd m3_capbs
* m4
let m4_gm       = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]
let m4_gds      = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[gds]
let m4_gmbs     = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let m4_cgs      = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[cgs]
let m4_cgd      = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[cgd]
let m4_cgb      = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[cgb]
let m4_cgso     = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[cgso]
let m4_cgdo     = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let m4_cgbo     = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let m4_capbd    = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m4_capbs    = @m.xdut.xregulator.xm4.msky130_fd_pr__nfet_01v8_lvt[capbs]
print m4_gm m4_gds m4_gmbs m4_cgs m4_cgd m4_cgb m4_cgso m4_cgdo m4_cgbo m4_capbd m4_capbs
* m5
let m5_gm       = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]
let m5_gds      = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[gds]
let m5_gmbs     = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let m5_cgs      = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[cgs]
let m5_cgd      = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[cgd]
let m5_cgb      = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[cgb]
let m5_cgso     = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[cgso]
let m5_cgdo     = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let m5_cgbo     = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[cgbo]
let m5_capbd    = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[capbd]
let m5_capbs    = @m.xdut.xregulator.xm5.msky130_fd_pr__pfet_01v8_lvt[capbs]
print m5_gm m5_gds m5_gmbs m5_cgs m5_cgd m5_cgb m5_cgso m5_cgdo m5_cgbo m5_capbd m5_capbs
* m6
let m6_gm       = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]
let m6_gds      = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
let m6_gmbs     = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let m6_cgs      = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[cgs]
let m6_cgd      = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[cgd]
let m6_cgb      = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[cgb]
let m6_cgso     = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[cgso]
let m6_cgdo     = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let m6_cgbo     = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[cgbo]
let m6_capbd    = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[capbd]
let m6_capbs    = @m.xdut.xregulator.xm6.msky130_fd_pr__pfet_01v8_lvt[capbs]
print m6_gm m6_gds m6_gmbs m6_cgs m6_cgd m6_cgb m6_cgso m6_cgdo m6_cgbo m6_capbd m6_capbs
* m7
let m7_gm       = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[gm]
let m7_gds      = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[gds]
let m7_gmbs     = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let m7_cgs      = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[cgs]
let m7_cgd      = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[cgd]
let m7_cgb      = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[cgb]
let m7_cgso     = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[cgso]
let m7_cgdo     = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let m7_cgbo     = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[cgbo]
let m7_capbd    = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[capbd]
let m7_capbs    = @m.xdut.xregulator.xm7.msky130_fd_pr__pfet_01v8_lvt[capbs]
print m7_gm m7_gds m7_gmbs m7_cgs m7_cgd m7_cgb m7_cgso m7_cgdo m7_cgbo m7_capbd m7_capbs
* m8
let m8_gm       = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[gm]
let m8_gds      = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[gds]
let m8_gmbs     = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let m8_cgs      = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[cgs]
let m8_cgd      = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[cgd]
let m8_cgb      = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[cgb]
let m8_cgso     = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[cgso]
let m8_cgdo     = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let m8_cgbo     = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[cgbo]
let m8_capbd    = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[capbd]
let m8_capbs    = @m.xdut.xregulator.xm8.msky130_fd_pr__pfet_01v8_lvt[capbs]
print m8_gm m8_gds m8_gmbs m8_cgs m8_cgd m8_cgb m8_cgso m8_cgdo m8_cgbo m8_capbd m8_capbs
* m9
let m9_gm       = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[gm]
let m9_gds      = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
let m9_gmbs     = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let m9_cgs      = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[cgs]
let m9_cgd      = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[cgd]
let m9_cgb      = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[cgb]
let m9_cgso     = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[cgso]
let m9_cgdo     = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let m9_cgbo     = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let m9_capbd    = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m9_capbs    = @m.xdut.xregulator.xm9.msky130_fd_pr__nfet_01v8_lvt[capbs]
print m9_gm m9_gds m9_gmbs m9_cgs m9_cgd m9_cgb m9_cgso m9_cgdo m9_cgbo m9_capbd m9_capbs
* m10
let m10_gm      = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[gm]
let m10_gds     = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[gds]
let m10_gmbs    = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[gmbs]
let m10_cgs     = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[cgs]
let m10_cgd     = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[cgd]
let m10_cgb     = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[cgb]
let m10_cgso    = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[cgso]
let m10_cgdo    = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[cgdo]
let m10_cgbo    = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[cgbo]
let m10_capbd   = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[capbd]
let m10_capbs   = @m.xdut.xregulator.xm10.msky130_fd_pr__nfet_01v8[capbs]
print m10_gm m10_gds m10_gmbs m10_cgs m10_cgd m10_cgb m10_cgso m10_cgdo m10_cgbo m10_capbd m10_capbs
* m12
let m12_gm      = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[gm]
let m12_gds     = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[gds]
let m12_gmbs    = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[gmbs]
let m12_cgs     = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[cgs]
let m12_cgd     = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[cgd]
let m12_cgb     = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[cgb]
let m12_cgso    = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[cgso]
let m12_cgdo    = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[cgdo]
let m12_cgbo    = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[cgbo]
let m12_capbd   = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[capbd]
let m12_capbs   = @m.xdut.xregulator.xm12.msky130_fd_pr__nfet_01v8[capbs]
print m12_gm m12_gds m12_gmbs m12_cgs m12_cgd m12_cgb m12_cgso m12_cgdo m12_cgbo m12_capbd m12_capbs
* m13
let m13_gm      = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[gm]
let m13_gds     = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[gds]
let m13_gmbs    = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[gmbs]
let m13_cgs     = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[cgs]
let m13_cgd     = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[cgd]
let m13_cgb     = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[cgb]
let m13_cgso    = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[cgso]
let m13_cgdo    = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[cgdo]
let m13_cgbo    = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[cgbo]
let m13_capbd   = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[capbd]
let m13_capbs   = @m.xdut.xregulator.xm13.msky130_fd_pr__nfet_01v8[capbs]
print m13_gm m13_gds m13_gmbs m13_cgs m13_cgd m13_cgb m13_cgso m13_cgdo m13_cgbo m13_capbd m13_capbs
* m14
let m14_gm      = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[gm]
let m14_gds     = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[gds]
let m14_gmbs    = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[gmbs]
let m14_cgs     = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[cgs]
let m14_cgd     = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[cgd]
let m14_cgb     = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[cgb]
let m14_cgso    = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[cgso]
let m14_cgdo    = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[cgdo]
let m14_cgbo    = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[cgbo]
let m14_capbd   = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[capbd]
let m14_capbs   = @m.xdut.xregulator.xm14.msky130_fd_pr__pfet_01v8[capbs]
print m14_gm m14_gds m14_gmbs m14_cgs m14_cgd m14_cgb m14_cgso m14_cgdo m14_cgbo m14_capbd m14_capbs

* supply to VREG
alter vsupply ac = 1
ac dec 20 1k 100meg
let supply_db  = db(v(vreg) / v(vdd))
let supply_deg = 180 / pi * cph(v(vreg) / v(vdd))
let bias_real  = real(v(bias) / v(vdd))
let bias_imag  = imag(v(bias) / v(vdd))
wrdata regulator_supply.dat supply_db supply_deg bias_real bias_imag

* VCTRL to VREG
alter vsupply ac = 0
alter vcontrol ac = 1
ac dec 20 1k 1g
let control_db  = db(v(vreg) / v(vctrl))
let control_deg = 180 / pi * cph(v(vreg) / v(vctrl))
wrdata regulator_control.dat control_db control_deg

* frozen ring and buffer admittance
alter vcontrol ac = 0
alter vprobe ac = 1
ac dec 20 1k 100meg
let ring_real = real(-i(vprobe) / v(probe))
let ring_imag = imag(-i(vprobe) / v(probe))
wrdata regulator_ring.dat ring_real ring_imag
.endc
.end
