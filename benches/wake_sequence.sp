* whole sequence on transistors: search, lock, capture, standby, wake and relock, pll_control in d_cosim
*------------------------------------------------------------------------------
* wake_sequence.sp  reset to relock on transistors with the logic
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include didfabricpll.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* N = 18, the ratio register's reset value. Nothing is written to the logic:
* the band, the precharge code and the kept capture are its own.
.param release_reset = 20n

*------------------------------------------------------------------------------
* Circuit
*------------------------------------------------------------------------------
xpll ref clk_out vreg in_window above_high above_dac feedback
+ ratio0 ratio1 ratio2 ratio3 ratio4 band0 band1 band2 r_select0 r_select1
+ dac0 dac1 dac2 dac3 enable precharge strobe reset_b locked vdd 0 didfabricpll
* fabric load
cload clk_out 0 200f
* logic inputs and the locked output's wire, estimated
cref_logic   ref        0 10f
cfeedback    feedback   0 5f
cin_window   in_window  0 5f
cabove_high  above_high 0 5f
cabove_dac   above_dac  0 5f
clocked      locked     0 10f
* VCTRL and the filter's C1 float while the loop is off, where the operating
* point could put them anywhere. They start discharged, as after power-up.
.ic v(xpll.vctrl)=0 v(xpll.xloop_filter.c1_top)=0

*------------------------------------------------------------------------------
* Control logic
*------------------------------------------------------------------------------
* rtl/pll_control.sv in Icarus through rtl/pll_control_cosim.sv, whose input
* and output vectors take these lists in order. It was compiled with its
* ladder wait after reset cut from 1024 cycles to 1 (make cosim): the ladder
* and its filter start settled in the operating point, since the ladder is
* powered whatever the logic does. The wake, search, lock, capture, standby
* and relock are the product's.
.model control d_cosim simulation="ivlng" sim_args=["pll_control_cosim.vvp"]
acontrol [feedback_logic ref_logic reset_n_logic standby_logic in_window_logic above_high_logic above_dac_logic
+ address2 address1 address0 data7 data6 data5 data4 data3 data2 data1 data0 write_enable]
+ [ratio4_logic ratio3_logic ratio2_logic ratio1_logic ratio0_logic
+ band2_logic band1_logic band0_logic r_select1_logic r_select0_logic
+ dac3_logic dac2_logic dac1_logic dac0_logic
+ enable_logic precharge_logic strobe_logic reset_b_logic locked_logic
+ state3_logic state2_logic state1_logic state0_logic bad_write_logic cal_fail_logic
+ lost_lock_logic status_locked_logic] control

* Inputs sampled at half the supply, without the bridge's default 1 ns delay.
* The register port rests on the status register (address 4), unwritten.
.model receiver adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
areceive [feedback ref reset_n in_window above_high above_dac
+ supply zero zero zero zero zero zero zero zero zero zero zero]
+ [feedback_logic ref_logic reset_n_logic in_window_logic above_high_logic above_dac_logic
+ address2 address1 address0 data7 data6 data5 data4 data3 data2 data1 data0 write_enable]
+ receiver

* Outputs as flip-flops in the logic's supply, through 1 kohm into the macro
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)
adrive [ratio4_logic ratio3_logic ratio2_logic ratio1_logic ratio0_logic
+ band2_logic band1_logic band0_logic r_select1_logic r_select0_logic
+ dac3_logic dac2_logic dac1_logic dac0_logic
+ enable_logic precharge_logic strobe_logic reset_b_logic locked_logic]
+ [ratio4_source ratio3_source ratio2_source ratio1_source ratio0_source
+ band2_source band1_source band0_source r_select1_source r_select0_source
+ dac3_source dac2_source dac1_source dac0_source
+ enable_source precharge_source strobe_source reset_b_source locked_source] driver
rratio4    ratio4_source    ratio4    1k
rratio3    ratio3_source    ratio3    1k
rratio2    ratio2_source    ratio2    1k
rratio1    ratio1_source    ratio1    1k
rratio0    ratio0_source    ratio0    1k
rband2     band2_source     band2     1k
rband1     band1_source     band1     1k
rband0     band0_source     band0     1k
rr_select1 r_select1_source r_select1 1k
rr_select0 r_select0_source r_select0 1k
rdac3      dac3_source      dac3      1k
rdac2      dac2_source      dac2      1k
rdac1      dac1_source      dac1      1k
rdac0      dac0_source      dac0      1k
renable    enable_source    enable    1k
rprecharge precharge_source precharge 1k
rstrobe    strobe_source    strobe    1k
rreset_b   reset_b_source   reset_b   1k
rlocked    locked_source    locked    1k

* Status register and the system's own signals, for the record
adrive_record [state3_logic state2_logic state1_logic state0_logic cal_fail_logic lost_lock_logic
+ standby_logic relocked failed]
+ [state3 state2 state1 state0 cal_fail lost_lock standby relocked_mark failed_mark] driver

*------------------------------------------------------------------------------
* System
*------------------------------------------------------------------------------
* The system reads the status register on every reference edge. Four edges
* after it first reads the locked state (state 9, capture done), it asks for
* standby for ten reference cycles, from a flip-flop on ref, then lets the
* logic wake. Flip-flops hold what it has seen: the state, the relock after
* the release, and the fail state for the run's stop.
.model bench_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model bench_or d_or(rise_delay=1p fall_delay=1p)
.model bench_and d_and(rise_delay=1p fall_delay=1p)
alocked_state [state3_logic ~state2_logic ~state1_logic state0_logic] locked_state bench_and
aseen_any [locked_state seen] seen_any bench_or
aseen seen_any ref_logic null null seen null bench_flop
astage1  seen     ref_logic null null stage1  null bench_flop
astage2  stage1   ref_logic null null stage2  null bench_flop
astage3  stage2   ref_logic null null stage3  null bench_flop
astage4  stage3   ref_logic null null stage4  null bench_flop
astage5  stage4   ref_logic null null stage5  null bench_flop
astage6  stage5   ref_logic null null stage6  null bench_flop
astage7  stage6   ref_logic null null stage7  null bench_flop
astage8  stage7   ref_logic null null stage8  null bench_flop
astage9  stage8   ref_logic null null stage9  null bench_flop
astage10 stage9   ref_logic null null stage10 null bench_flop
astage11 stage10  ref_logic null null stage11 null bench_flop
astage12 stage11  ref_logic null null stage12 null bench_flop
astage13 stage12  ref_logic null null stage13 null bench_flop
astage14 stage13  ref_logic null null stage14 null bench_flop
astandby [stage4 ~stage14] standby_logic bench_and

* relock: locked after the standby release
arelock  [locked_logic stage14] relock bench_and
arelock_any [relock relocked] relock_any bench_or
arelocked relock_any ref_logic null null relocked null bench_flop

* fail state (state 11)
afail_state [state3_logic ~state2_logic state1_logic state0_logic] fail_state bench_and
afail_any [fail_state failed] fail_any bench_or
afailed fail_any ref_logic null null failed null bench_flop

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd}
vzero   zero 0 dc 0
rtie    vdd supply 1k
* 50 MHz reference, 100 ps edges through 50 ohm, rising at 10 ns + k 20 ns
vreference reference_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rreference reference_source ref 50
* reset released halfway between reference edges, standby low
vreset reset_n 0 pwl(0 0 {release_reset} 0 {release_reset + 100p} {vdd})

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Looked at every 0.5 us from 2 us, where the log takes the state, band,
* locked and VCTRL, so that a run stopped early still shows how far it got.
* Once the system has seen locked after the standby release, the run goes on
* for 32 reference cycles and half of one more, which take in the capture
* after the relock and a judged band step; it stops at once in the fail
* state, and without relock at 18 us.
.control
set num_threads=1
option method=trap
option klu
save v(ref) v(feedback) v(clk_out) v(xpll.clk_div) v(xpll.vctrl) v(vreg) v(xpll.v_dac) v(reset_n)
+ v(standby) v(enable) v(precharge) v(reset_b) v(strobe) v(locked) v(in_window) v(above_high)
+ v(above_dac) v(band2) v(band1) v(band0) v(dac3) v(dac2) v(dac1) v(dac0) v(state3) v(state2)
+ v(state1) v(state0) v(cal_fail) v(lost_lock) v(relocked_mark) v(failed_mark) v(vdd) i(vsupply)
let supply = @vsupply[dc]
let half_supply = supply / 2
let check_time = 2u
let limit = 18u
let checks = 0
let running = 1
let relock_seen = 0
let relock_end = 0
let last = 0
set check = $&check_time
stop when time > $check
tran 20p 18.5u 0 20p
while running > 0
  let checks = checks + 1
  let final = length(time) - 1
  let last = time[final]
  let state_now = 8 * (v(state3)[final] gt half_supply) + 4 * (v(state2)[final] gt half_supply)
  let state_now = state_now + 2 * (v(state1)[final] gt half_supply) + (v(state0)[final] gt half_supply)
  let band_now = 4 * (v(band2)[final] gt half_supply) + 2 * (v(band1)[final] gt half_supply)
  let band_now = band_now + (v(band0)[final] gt half_supply)
  let locked_now = v(locked)[final] gt half_supply
  let vctrl_now = v(xpll.vctrl)[final]
  echo sequence check at $&last s state $&state_now band $&band_now locked $&locked_now vctrl $&vctrl_now
  if relock_seen > 0
    let running = 0
  else
    if vecmax(v(relocked_mark)) > half_supply
      meas tran relock_mark when v(relocked_mark)=$&half_supply rise=1
      let relock_seen = 1
      let relock_end = relock_mark + 32.5 * 20n
      delete all
      set check = $&relock_end
      stop when time > $check
      resume
    else
      if vecmax(v(failed_mark)) > half_supply
        let running = 0
      else
        if last > limit - 1n
          let running = 0
        else
          if checks > 40
            let running = 0
          else
            let check_time = check_time + 0.5u
            delete all
            set check = $&check_time
            stop when time > $check
            resume
          end
        end
      end
    end
  end
end
echo sequence_checks = $&checks
set wr_singlescale
set wr_vecnames
wrdata wake_sequence.dat v(ref) v(feedback) v(clk_out) v(xpll.clk_div) v(xpll.vctrl) v(vreg)
+ v(xpll.v_dac) v(reset_n) v(standby) v(enable) v(precharge) v(reset_b) v(strobe) v(locked)
+ v(in_window) v(above_high) v(above_dac) v(band2) v(band1) v(band0) v(dac3) v(dac2) v(dac1)
+ v(dac0) v(state3) v(state2) v(state1) v(state0) v(cal_fail) v(lost_lock) v(relocked_mark)
+ v(failed_mark) v(vdd) i(vsupply)
.endc
.end
