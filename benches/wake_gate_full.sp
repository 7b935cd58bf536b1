* full gate run: clk_out's gate through a wake, lock and standby on transistors, pll_control in d_cosim
*------------------------------------------------------------------------------
* wake_gate_full.sp  clk_out's gate with the whole macro on transistors
*------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include didfabricpll.spice
.include wake_fit.spice

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* The gate run of wake_gate.sp with the whole macro on transistors, about 22
* CPU minutes at tt (make wake-gate-full). Band and code are kept as in
* wake.sp (band 5, tap 7). The reference is 1/18 of clk_out's frequency at
* tap 7 in that band (wake_fit.sp), so the loop is near lock at the
* divider's start and the logic detects lock within about 30 cycles; its
* edges and source are those of wake.sp. This run judges the gate on
* clk_out, not the relock time.
.param captured_band    = 5
.param captured_code    = 7
.param release          = 120n
.param reference_period = {18 / fit_tap_frequency}
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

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
* VCTRL and the filter's C1 float in standby, where the operating point could
* put them anywhere. They start discharged, which gives the precharge its
* longest way.
.ic v(xpll.vctrl)=0 v(xpll.xloop_filter.c1_top)=0

*------------------------------------------------------------------------------
* Control logic
*------------------------------------------------------------------------------
* rtl/pll_control.sv in Icarus through rtl/pll_control_cosim.sv, whose input
* and output vectors take these lists in order. It was compiled with its
* ladder wait after reset cut from 1024 to 4 cycles: the ladder and its filter
* start settled in the operating point, and the wait runs only after reset,
* never on a wake, so the sequence from standby exit is the product's.
.model control d_cosim simulation="ivlng" sim_args=["pll_control_cosim.vvp"]
acontrol [feedback_logic ref_logic reset_n_logic standby_logic in_window_logic above_high_logic above_dac_logic
+ address2 address1 address0 data7 data6 data5 data4 data3 data2 data1 data0 write_enable]
+ [ratio4_logic ratio3_logic ratio2_logic ratio1_logic ratio0_logic
+ band2_logic band1_logic band0_logic r_select1_logic r_select0_logic
+ dac3_logic dac2_logic dac1_logic dac0_logic
+ enable_logic precharge_logic strobe_logic reset_b_logic locked_logic
+ state3_logic state2_logic state1_logic state0_logic bad_write_logic cal_fail_logic
+ lost_lock_logic status_locked_logic] control

* Inputs sampled at half the supply, without the bridge's default 1 ns delay
.model receiver adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
areceive [feedback ref reset_n standby_release in_window above_high above_dac
+ address2_source address1_source address0_source zero zero zero zero
+ data3_source data2_source data1_source data0_source write_enable_source]
+ [feedback_logic ref_logic reset_n_logic standby_release_logic in_window_logic above_high_logic
+ above_dac_logic address2 address1 address0 data7 data6 data5 data4 data3 data2 data1 data0
+ write_enable] receiver

* The system asks for standby again two reference edges after it first sees
* locked, and keeps asking: flip-flops on ref from the logic's locked, the
* first holding its one, ORed with the standby held until the release
.model bench_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model bench_or d_or(rise_delay=1p fall_delay=1p)
aseen_any [locked_logic seen_first] seen_any bench_or
aseen_first seen_any ref_logic null null seen_first null bench_flop
aseen_second seen_first ref_logic null null seen_second null bench_flop
astandby [standby_release_logic seen_second] standby_logic bench_or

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

* State number from the status register, for the record
adrive_state [state3_logic state2_logic state1_logic state0_logic]
+ [state3 state2 state1 state0] driver

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd}
vzero   zero 0 dc 0
* Reference near 48 MHz, 100 ps edges through 50 ohm, rising at 10 ns +
* k reference_period
vreference reference_source 0 pulse(0 {vdd} 10n 100p 100p {reference_period / 2 - 100p}
+ {reference_period})
rreference reference_source ref 50

* Bench inputs change at least 5 ns away from rising reference edges. Reset
* is released at 20 ns and standby held until the release.
vreset   reset_n 0 pwl(0 0 20n 0 20.1n {vdd})
vstandby standby_release 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)

* Kept band and code, set as a previous lock leaves them. Three register
* writes after reset (band, dac, then control with run and both overrides)
* make the logic reload them on the wake and go straight to acquire, as it
* does with a valid capture; the port then reads the status register. A
* real capture would need a whole band search and lock before the standby.
vwrite_enable write_enable_source 0 pwl(0 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0)
vaddress2 address2_source 0 pwl(0 0 120n 0 120.1n {vdd})
vaddress1 address1_source 0 pwl(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
vaddress0 address0_source 0 pwl(0 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0)
vdata3 data3_source 0 pwl(0 0
+ 60n 0 60.1n {vdd * bit(captured_band, 8)} 80n {vdd * bit(captured_band, 8)}
+ 80.1n {vdd * bit(captured_code, 8)} 100n {vdd * bit(captured_code, 8)}
+ 100.1n {vdd} 120n {vdd} 120.1n 0)
vdata2 data2_source 0 pwl(0 0
+ 60n 0 60.1n {vdd * bit(captured_band, 4)} 80n {vdd * bit(captured_band, 4)}
+ 80.1n {vdd * bit(captured_code, 4)} 100n {vdd * bit(captured_code, 4)}
+ 100.1n {vdd} 120n {vdd} 120.1n 0)
vdata1 data1_source 0 pwl(0 0
+ 60n 0 60.1n {vdd * bit(captured_band, 2)} 80n {vdd * bit(captured_band, 2)}
+ 80.1n {vdd * bit(captured_code, 2)} 100n {vdd * bit(captured_code, 2)}
+ 100.1n 0)
vdata0 data0_source 0 pwl(0 0
+ 60n 0 60.1n {vdd * bit(captured_band, 1)} 80n {vdd * bit(captured_band, 1)}
+ 80.1n {vdd * bit(captured_code, 1)} 100n {vdd * bit(captured_code, 1)}
+ 100.1n {vdd} 120n {vdd} 120.1n 0)

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* Looked at every 0.1 us from 0.6 us after the release. Once locked has
* risen the run goes on for eight reference cycles, which take in the
* standby request, the fall of locked, the fall of enable a cycle later and
* two cycles of the stopped ring; without lock it stops 1.6 us after the
* release.
.control
set num_threads=1
option method=trap
option klu
save v(ref) v(feedback) v(clk_out) v(xpll.vctrl) v(vreg) v(standby_release) v(enable)
+ v(precharge) v(reset_b) v(locked) v(in_window) v(vdd)
let supply = @vsupply[dc]
let half_supply = supply / 2
let release = 120n
let check_time = release + 0.6u
let limit = release + 1.6u
let checks = 0
let running = 1
let lock_seen = 0
let lock_end = 0
let last = 0
set check = $&check_time
stop when time > $check
tran 20p 2u 0 20p
while running > 0
  let checks = checks + 1
  let last = time[length(time) - 1]
  if lock_seen > 0
    let running = 0
  else
    if vecmax(v(locked)) > half_supply
      meas tran locked_rise when v(locked)=$&half_supply rise=1
      let lock_seen = 1
      let lock_end = locked_rise + 8 * 21n
      delete all
      set check = $&lock_end
      stop when time > $check
      resume
    else
      if last > limit - 1n
        let running = 0
      else
        if checks > 12
          let running = 0
        else
          let check_time = check_time + 0.1u
          delete all
          set check = $&check_time
          stop when time > $check
          resume
        end
      end
    end
  end
end
echo gate_checks = $&checks
set wr_singlescale
set wr_vecnames
wrdata wake_gate_full.dat v(ref) v(feedback) v(clk_out) v(xpll.vctrl) v(vreg) v(standby_release)
+ v(enable) v(precharge) v(reset_b) v(locked) v(in_window) v(vdd)
.endc
.end
