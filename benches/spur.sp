* spur bench, pump ripple: PFD, pump, filter and comparators in lock
*------------------------------------------------------------------------------
* spur.sp  VCTRL ripple in lock for N = 10 to 18
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param control_start={0.64*vdd}
.csparam supply={vdd}

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xpfd ref feedback reset_b up up_b down down_b in_window vdd 0 pfd
xcharge_pump up up_b down down_b ratio0 ratio1 ratio2 ratio3 ratio4 i_pump enable vctrl vdd 0 charge_pump
* the pump's output current is read through vmeter
vmeter vctrl vctrl_filter 0
xloop_filter vctrl_filter r_select0 r_select1 precharge vdd 0 loop_filter
xwindow_comparator vctrl v_high v_dac strobe enable i_comparator above_high above_dac vdd 0 window_comparator
xladder_dac dac0 dac1 dac2 dac3 enable precharge i_buffer v_high v_dac vctrl vdd 0 ladder_dac
xbias enable i_pump i_regulator i_comparator i_buffer vdd 0 bias
* next stages: the vco on VCTRL, running in band 5, and its output buffer
xvco vctrl band0 band1 band2 enable i_regulator osc osc_b vreg vdd 0 vco
xoutput_buffer osc osc_b vreg enable locked clk_out clk_div vdd 0 output_buffer
cfabric clk_out 0 200f
* divider clock input, estimated from its input inverter's gates
cdivider clk_div 0 5f
* logic inputs, estimated
cin_window  in_window  0 5f
cabove_high above_high 0 5f
cabove_dac  above_dac  0 5f

* VCTRL starts mid-window for every N, since the ripple hardly depends on it;
* one ring node starts low, off the ring's metastable point
.ic v(vctrl)={control_start} v(vctrl_filter)={control_start} v(xloop_filter.c1_top)={control_start}
.ic v(xvco.xring.ring_a)=0
* Both PFD flip-flops start reset, as between edges in lock: the operating
* point alone can settle either one set, and at one mismatch sample it did.
.ic v(xpfd.pulse_reset_b)=0

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
* Ratio bits and filter setting start at N = 10 and follow N from the control
* block. The DAC holds the code captured at lock (tap 8, just below VCTRL),
* and strobe is low as in lock.
vsupply    vdd 0 dc {vdd}
venable    enable_source 0 dc {vdd}
renable    enable_source enable 1k
* in lock: the divider runs, so reset_b is high, and locked is high, so
* clk_out runs; pll_control is not in this deck
rreset_b   enable_source reset_b 1k
rlocked    enable_source locked 1k
vprecharge precharge_source 0 dc 0
rprecharge precharge_source precharge 1k
vstrobe    strobe_source 0 dc 0
rstrobe    strobe_source strobe 1k
vratio0    ratio0_source 0 dc 0
rratio0    ratio0_source ratio0 1k
vratio1    ratio1_source 0 dc {vdd}
rratio1    ratio1_source ratio1 1k
vratio2    ratio2_source 0 dc 0
rratio2    ratio2_source ratio2 1k
vratio3    ratio3_source 0 dc {vdd}
rratio3    ratio3_source ratio3 1k
vratio4    ratio4_source 0 dc 0
rratio4    ratio4_source ratio4 1k
vselect0   select0_source 0 dc 0
rselect0   select0_source r_select0 1k
vselect1   select1_source 0 dc 0
rselect1   select1_source r_select1 1k
vdac0      dac0_source 0 dc 0
rdac0      dac0_source dac0 1k
vdac1      dac1_source 0 dc 0
rdac1      dac1_source dac1 1k
vdac2      dac2_source 0 dc 0
rdac2      dac2_source dac2 1k
vdac3      dac3_source 0 dc {vdd}
rdac3      dac3_source dac3 1k
* band 5 (101), near 900 MHz mid-window at tt
vband0     band0_source 0 dc {vdd}
rband0     band0_source band0 1k
vband1     band1_source 0 dc 0
rband1     band1_source band1 1k
vband2     band2_source 0 dc {vdd}
rband2     band2_source band2 1k
* Timestep grid, bench only: a breakpoint every 40 ps from 0.2 ns before the
* earlier of the two edges to 1.2 ns after the later one, in sources of four
* corners each that the control block places for each run's skew. Without it
* the steps that cross the pump pulses scatter the net charge of a cycle by
* about 0.2 fC.
vgrid0   grid0   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid0   grid0   0 1k
vgrid1   grid1   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid1   grid1   0 1k
vgrid2   grid2   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid2   grid2   0 1k
vgrid3   grid3   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid3   grid3   0 1k
vgrid4   grid4   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid4   grid4   0 1k
vgrid5   grid5   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid5   grid5   0 1k
vgrid6   grid6   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid6   grid6   0 1k
vgrid7   grid7   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid7   grid7   0 1k
vgrid8   grid8   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid8   grid8   0 1k
vgrid9   grid9   0 pulse(0 1 1 40p 40p 40p 20n)
rgrid9   grid9   0 1k
vgrid10  grid10  0 pulse(0 1 1 40p 40p 40p 20n)
rgrid10  grid10  0 1k
vgrid11  grid11  0 pulse(0 1 1 40p 40p 40p 20n)
rgrid11  grid11  0 1k
vgrid12  grid12  0 pulse(0 1 1 40p 40p 40p 20n)
rgrid12  grid12  0 1k
* reference and divider output, 100 ps edges through 100 ohm
vref       ref_source 0 pulse(0 {vdd} 11n 100p 100p 9.9n 20n)
rref       ref_source ref 100
vfeedback  feedback_source 0 pulse(0 {vdd} 11n 100p 100p 9.9n 20n)
rfeedback  feedback_source feedback 100

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Each run starts from the operating point, lets the ring start for 10 ns and
* records one reference cycle, from 1 ns before the edge at 11 ns to 30 ns.
* A cycle is balanced when its net charge is within 5% of the uncompensated
* charge or 0.05 fC, whichever is larger; the phase of the free-running ring
* at the reference edge alone scatters a cycle's charge by about 0.015 fC rms.
* The first balanced run of each N is its record, since a balanced pulse
* before it would leave almost nothing in its cycle. The recorded cycle also
* takes a few hundredths of a fC from the ring's start-up, which the skew then
* balances: cycles that follow in a longer run sit 0.05 to 0.1 fC off balance.
*
* The skew comes from the pump itself. Each N starts from the balanced skew
* of the typical corner's search (bench spur at tt, commit 915a928: the
* recorded skew less its net charge over the pump current found), plus the
* previous N's own offset from that table, which a fixed extra charge scales
* by (N - 1)/N; the previous N's balance is its recorded skew less its net
* charge over the current. A correction takes the last current found, scaled
* by N, and at first the typical corner's 4.144 uA at N = 10; a secant over
* more than 40 ps, or one across a change of sign, replaces it. Against a
* start from zero skew and a 60 ps probe at N = 10, each later N from the
* previous N's skew, this took 9 runs in place of 10 or 11 at each corner
* and 10 to 14 in place of 12 to 17 a mismatch sample (commit 8dde68b).
*
* The grid holds the steps across the pulses, so the truncation error
* estimate elsewhere, set mostly by the running ring, is allowed twice the
* default overestimate. At tt this moved the worst figure by 0.1 dB and the
* others by at most 1.1 dB, within the 1 to 2 dB that single cycles scatter
* with the ring's phase, and cut a quarter of the CPU time.
.options trtol=14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* KLU: 32 to 40% less CPU a run than the default solver (doc/ci_time.md,
* 3.6). It moves a run's net charge as the ring's phase does, 0.13 fC in
* one run at N = 18 and 60 ps (release 1.0), and the search balances it.
option klu

* settings
let share = 0.05
let least_charge = 0.05e-15
let probe = 60p
let least_secant_step = 40p
let most_runs = 5
let widest_skew = 0.6n
let edge = 11n
let grid_sources = 13
let grid_tile = 160p

* balanced skews of the typical corner, N = 10 to 18
compose nominal values 59.64p 57.88p 56.55p 55.77p 56.71p 58.25p 54.84p 54.85p 54.42p

* carried from one N to the next
let skew = 0
let current = 4.144u
let rated = 10
let balance = 0

foreach n 10 11 12 13 14 15 16 17 18
  let ratio = $n

  * ratio bits and filter setting
  let level = supply*(ratio - 2*floor(ratio/2))
  alter vratio0 dc = $&level
  let level = supply*(floor(ratio/2) - 2*floor(ratio/4))
  alter vratio1 dc = $&level
  let level = supply*(floor(ratio/4) - 2*floor(ratio/8))
  alter vratio2 dc = $&level
  let level = supply*(floor(ratio/8) - 2*floor(ratio/16))
  alter vratio3 dc = $&level
  let level = supply*floor(ratio/16)
  alter vratio4 dc = $&level
  let level = supply*(((ratio ge 12) & (ratio lt 14)) | (ratio ge 16))
  alter vselect0 dc = $&level
  let level = supply*(ratio ge 14)
  alter vselect1 dc = $&level

  * start from the table, with the previous N's offset from it
  let skew = nominal[ratio - 10]
  if ratio gt 10
    let skew = skew + (balance - nominal[ratio - 11]) * (ratio - 1) / ratio
  end

  let runs = 0
  let recorded = 0
  while recorded eq 0
    if runs ge most_runs
      echo "unbalanced_n$n = $&charge"
      break
    end
    if abs(skew) gt widest_skew
      echo "skew_beyond_range_n$n = $&skew"
      break
    end

    * feedback edge and timestep grid
    let delay = edge + skew
    alter @vfeedback[pulse] = [ 0 $&supply $&delay 100p 100p 9.9n 20n ]
    let grid_start = edge - 0.2n
    if skew lt 0
      let grid_start = grid_start + skew
    end
    let grid_span = 1.4n + abs(skew)
    let k = 0
    while k lt grid_sources
      let corner = grid_start + k*grid_tile
      if k*grid_tile ge grid_span
        let corner = 1
      end
      set index = $&k
      alter @vgrid{$index}[pulse] = [ 0 1 $&corner 40p 40p 40p 20n ]
      let k = k + 1
    end

    * one run; its figures go back to the constant plot, which holds the
    * loop's state from one transient to the next. Steps of up to 200 ps left
    * the running ring's state at the pulses to the step sequence, and a
    * cycle's charge then jumped by up to 0.5 fC between skews 5 ps apart (ss_hot,
    * N = 17); at 30 ps it rises smoothly with the skew.
    tran 10p 30n 0 30p
    let running = integ(i(vmeter))
    meas tran charge_start find running at=10n
    let charge = running[length(running)-1] - charge_start
    wrdata spur_n{$n}.dat v(vctrl) i(vmeter) v(vdd)
    set charge_value = "$&charge"
    setplot const
    let charge = $charge_value
    let runs = runs + 1
    echo "run_n$n skew $&skew charge $&charge"

    * secant of the last two runs at this N, over a step wide enough that the
    * ring's few hundredths of a fC do not spoil it, or across a sign change:
    * near balance the charge rises about twice as steeply as from zero skew,
    * and the far secant then overshoots back and forth
    if runs ge 2
      let rise = charge - charge_last
      let step = skew - skew_last
      let bracket = (charge*charge_last) lt 0
      if (abs(rise) gt least_charge) & ((abs(step) gt least_secant_step) | bracket)
        if rise/step gt 0
          let current = rise/step
          let rated = ratio
        end
      end
    end
    let present = current*ratio/rated
    let uncompensated = charge - present*skew
    let bound = share*abs(uncompensated)
    if bound lt least_charge
      let bound = least_charge
    end

    if abs(charge) le bound
      let balance = skew - charge/present
      echo "skew_n$n = $&skew"
      echo "current_n$n = $&present"
      echo "runs_n$n = $&runs"
      let recorded = 1
    else
      let skew_last = skew
      let charge_last = charge
      if present gt 0
        let skew = skew - charge/present
      else
        if charge gt 0
          let skew = skew - probe
        else
          let skew = skew + probe
        end
      end
    end
  end
end
.endc
.end
