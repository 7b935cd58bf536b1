* model bench, pump charge per reference cycle against phase error
*------------------------------------------------------------------------------
* charge.sp  PFD and pump charge per cycle at seven skews
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include point.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* Each skew of the feedback edge against the reference edge is held for two
* cycles, and the second is measured: the pump's slow recovery current after
* a pulse carries into the next cycle, so the first cycle of a skew brings
* the previous skew's tail. Feedback late is positive (up pumps). The
* slopes through the zero-skew charge rest on the 1 ns skews and the
* straight-line check on the 0.1 ns ones. Against 0, +-0.1, +-0.4 and
* +-1 ns (commit 915a928) the pump currents moved by 0.74% at most and the
* largest gap from the two lines by 0.04 fC at most (loop bench at the
* three corners, commit 8dde68b).
.param period = 20n
.param start  = 10n
.param skew1  = 0
.param skew2  = 0.1n
.param skew3  = 1n
.param skew4  = -0.1n
.param skew5  = -1n

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xpfd ref feedback reset_b up up_b down down_b in_window vdd 0 pfd
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0
+ charge_pump
* the pump's output current is read through vmeter
vmeter vctrl vctrl_filter 0
xloop_filter vctrl_filter r_select0 r_select1 precharge vdd 0 loop_filter
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias

* Every block on VCTRL as in the loop bench, the ring running in the loop's
* band. Through the bias cell the running ring moves the pump's zero-skew
* charge: at ff_cold it was -0.43 fC with a capacitor in place of the vco,
* and -0.53 fC with the ring running, as the whole loop shows.
xvco vctrl_filter band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl_filter vdd 0 ladder_dac
xwindow_comparator vctrl_filter v_high v_dac strobe enable i_comparator above_high above_dac vdd 0
+ window_comparator
* logic inputs and divider input, estimated
cin_window  in_window  0 5f
cabove_high above_high 0 5f
cabove_dac  above_dac  0 5f
cdivider    clk_div    0 10f

* VCTRL at the band's lock voltage, one ring node low to start the ring
.ic v(vctrl)={vcontrol} v(vctrl_filter)={vcontrol} v(xloop_filter.c1_top)={vcontrol}
.ic v(xvco.xring.ring_a)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply    vdd 0 dc {vdd}
venable    enable_source 0 dc {vdd}
renable    enable_source enable 1k
* in lock: the divider runs, so reset_b is high, and locked is high, so
* clk_out runs; pll_control is not in this deck
rreset_b   enable_source reset_b 1k
rlocked    enable_source locked 1k
* N = 18 and filter setting 3, no precharge, no strobe, DAC code 12 as the
* loop bench leaves it after its band probes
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
rdac2      vdd dac2 1k
rdac3      vdd dac3 1k
vband0     band0_source 0 dc {vdd * (band - 2 * floor(band / 2))}
rband0     band0_source band0 1k
vband1     band1_source 0 dc {vdd * (floor(band / 2) - 2 * floor(band / 4))}
rband1     band1_source band1 1k
vband2     band2_source 0 dc {vdd * floor(band / 4)}
rband2     band2_source band2 1k
* reference and divider output, 100 ps edges through 50 ohm, 10 cycles
vref       ref_source 0 pulse(0 {vdd} {start} 100p 100p {period/2 - 100p} {period})
rref       ref_source ref 50
vfeedback  feedback_source 0 pwl(
+ {start + 0*period + skew1} 0 {start + 0*period + skew1 + 100p} {vdd} {start + 0.5*period} {vdd} {start + 0.5*period + 100p} 0
+ {start + 1*period + skew1} 0 {start + 1*period + skew1 + 100p} {vdd} {start + 1.5*period} {vdd} {start + 1.5*period + 100p} 0
+ {start + 2*period + skew2} 0 {start + 2*period + skew2 + 100p} {vdd} {start + 2.5*period} {vdd} {start + 2.5*period + 100p} 0
+ {start + 3*period + skew2} 0 {start + 3*period + skew2 + 100p} {vdd} {start + 3.5*period} {vdd} {start + 3.5*period + 100p} 0
+ {start + 4*period + skew3} 0 {start + 4*period + skew3 + 100p} {vdd} {start + 4.5*period} {vdd} {start + 4.5*period + 100p} 0
+ {start + 5*period + skew3} 0 {start + 5*period + skew3 + 100p} {vdd} {start + 5.5*period} {vdd} {start + 5.5*period + 100p} 0
+ {start + 6*period + skew4} 0 {start + 6*period + skew4 + 100p} {vdd} {start + 6.5*period} {vdd} {start + 6.5*period + 100p} 0
+ {start + 7*period + skew4} 0 {start + 7*period + skew4 + 100p} {vdd} {start + 7.5*period} {vdd} {start + 7.5*period + 100p} 0
+ {start + 8*period + skew5} 0 {start + 8*period + skew5 + 100p} {vdd} {start + 8.5*period} {vdd} {start + 8.5*period + 100p} 0
+ {start + 9*period + skew5} 0 {start + 9*period + skew5 + 100p} {vdd} {start + 9.5*period} {vdd} {start + 9.5*period + 100p} 0)
rfeedback  feedback_source feedback 50

* Timestep grid, bench only: a breakpoint every 16 ps across each cycle's
* pulses, one source a cycle, whose corners the control block places
vgrid0  grid0  0 pwl(0 0 1 0)
rgrid0  grid0  0 1k
vgrid1  grid1  0 pwl(0 0 1 0)
rgrid1  grid1  0 1k
vgrid2  grid2  0 pwl(0 0 1 0)
rgrid2  grid2  0 1k
vgrid3  grid3  0 pwl(0 0 1 0)
rgrid3  grid3  0 1k
vgrid4  grid4  0 pwl(0 0 1 0)
rgrid4  grid4  0 1k
vgrid5  grid5  0 pwl(0 0 1 0)
rgrid5  grid5  0 1k
vgrid6  grid6  0 pwl(0 0 1 0)
rgrid6  grid6  0 1k
vgrid7  grid7  0 pwl(0 0 1 0)
rgrid7  grid7  0 1k
vgrid8  grid8  0 pwl(0 0 1 0)
rgrid8  grid8  0 1k
vgrid9  grid9  0 pwl(0 0 1 0)
rgrid9  grid9  0 1k

* skews for the control block
vskew1_reader skew1_reader 0 dc {skew1}
vskew2_reader skew2_reader 0 dc {skew2}
vskew3_reader skew3_reader 0 dc {skew3}
vskew4_reader skew4_reader 0 dc {skew4}
vskew5_reader skew5_reader 0 dc {skew5}

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Gear, since trapezoidal steps ring on the pump current after each switch
* edge. Steps of 10 ps at most across the pulses: the zero-skew charge is a
* difference of two switch edges 30 ps apart, and at ff_cold 40 ps steps
* gave -0.50 fC where 10 and 5 ps gave -0.59 and -0.60 fC. The grid holds
* them from 0.2 ns before the earlier edge of a cycle to 1.4 ns after the
* later one, where ngspice restarts small after each breakpoint and steps
* 0.1 to 8.5 ps; between the pulses the limit is 22 ps, 50 steps a cycle of
* the ring at 900 MHz as in the loop bench. Against 10 ps steps throughout,
* at tt, this moved the zero-skew charge by 0.007 fC and the pump currents
* by 0.13% at most, with 27% fewer time points. An alter takes a few
* hundred grid points at most, hence a source a cycle.
.csparam period={period}
.csparam start={start}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
* KLU: 25% less CPU than the default solver (doc/ci_time.md, 3.6)
option klu
* only the written vectors, to spare memory and time
save v(ref) v(feedback) v(up) v(down) i(vmeter) v(vdd)
let skew = 0
let spacing = 16p
let cycle = 0
let corner = 0
let level = 0
let window_end = 0
foreach index 1 2 3 4 5
  let skew = @vskew{$index}_reader[dc]
  echo "charge_skew$index = $&skew"
  foreach repeat 1 2
    let corner = start + cycle*period - 0.2n
    if skew lt 0
      let corner = corner + skew
    end
    let window_end = start + cycle*period + 1.4n
    if skew gt 0
      let window_end = window_end + skew
    end
    set points = ( 0 0 )
    while corner le window_end
      set points = ( $points $&corner $&level )
      let level = 1 - level
      let corner = corner + spacing
    end
    set points = ( $points 1 0 )
    set source = $&cycle
    alter @vgrid{$source}[pwl] = [ $points ]
    let cycle = cycle + 1
  end
end
tran 10p 210n 0 22p
wrdata charge.dat v(ref) v(feedback) v(up) v(down) i(vmeter) v(vdd)
.endc
.end
