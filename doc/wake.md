# Wake from standby

## 1. Sequence

In standby the bias cell, regulator, ring, pump, comparators and precharge
buffer are off, the divider is held in reset, and pll_control keeps the band
and the DAC code that it captured at the last lock. The ladder stays powered.
When the standby pin falls, the logic passes it through a two-stage
synchroniser and enters its wake state on the next reference edge. There it
asserts enable and precharge together, reloads the kept band and code, and
holds them for 20 reference cycles (0.40 µs). The ladder's buffer drives
VCTRL to the kept tap with the filter's resistor bypassed, while the bias
cell and the regulator start and VREG follows VCTRL. On the edge that ends
the wake, precharge falls and reset_b rises together, so the divider starts
on a reference edge with VCTRL released at the precharged voltage. No band
search runs. The logic then waits in acquire for 16 consecutive cycles whose
phase detector pulses stay inside its window flag (about 1 ns), and asserts
locked on the edge after the sixteenth. The 4-step capture of the new code
follows.

While the loop is off (standby, the wake's precharge, or a failed search),
reset_b is low, and the phase detector is held cleared: both its flip-flops
and its window register are reset, and ref and feedback are stopped at its
inputs by kit clock gates (sky130_fd_sc_hd__dlclkp_1) whose enable is
reset_b, one for each flip-flop's clock and a third for the window
register's clock and clear, so that the up and down flip-flops see equal
delays. reset_b rises just after a reference edge, so the first reference
edge that reaches the detector is the next one, a whole cycle later, as is
the divider's first feedback edge. The pump therefore stays idle until the
two meet, and the loop starts from the precharged VCTRL with the phase
error of the divider's first count. clk_out stays low throughout, since the
output buffer's gate opens only when locked rises (`doc/clock_gate.md`).

The events of one wake at tt are given below, from the transistor run of the
wake bench (extracted vco, other blocks schematic, pll_control in d_cosim,
`signoff sim` at commit 65c0c06), with times from the fall of standby.
clk_out does not run before lock, so the frequencies are the ring's, read at
the divider's input clk_div.

| Event | Time (µs) | State |
|---|---|---|
| standby released | 0 | VCTRL 0 V, VREG 0 V |
| enable and precharge asserted | 0.051 | band 5 and code 7 reloaded |
| precharge released, divider started | 0.451 | VCTRL 1.0947 V (tap 7), VREG 1.0956 V |
| first reference edge after the start | 0.470 | phase error +1.58 ns |
| first reference cycle | 0.470 to 0.490 | VCTRL 1.0976 V mean, ring 860 MHz |
| ninth reference cycle | 0.630 to 0.650 | VCTRL 1.1230 V mean, ring 907 MHz, phase error +3.66 ns at its end |
| locked asserted | 1.531 | settling run (Section 2) |

The gates delay both of the detector's edges alike and lengthen its reset
pulse a little, since the reset now passes an AND-OR-invert cell that also
takes reset_b. Its timing from the model bench's delay deck (PFD, pump, filter
and bias on schematic, standalone runs of the deck with the sign-off header,
commits 915a928 and 65c0c06) is given below.

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| up current onset after the reference edge (ns) | 0.440 | 0.528 | 0.348 | 0.416 |
| pump on at zero skew (ns) | 0.528 | 0.556 | 0.402 | 0.423 |
| charge at zero skew (fC) | −0.44 | −0.19 | −0.43 | −0.47 |

At ss_hot the standalone deck stopped on a fatal model parameter check,
before and after alike, so ss_hot was not compared.

Before the detector was cleared in standby (commit e6455db), its up
flip-flop was set by the first reference edge after the divider stopped, so
the pump sourced current from the divider's start to its first feedback
edge. That current lifted VCTRL through the filter's resistor to 1.1406 V
over the first cycle and ran the ring at 949 MHz, 5% above its target, and
the ninth cycle ran at 892 MHz with the phase error at +2.59 ns. Now the
first cycle runs at 860 MHz, the ring's frequency at the precharged tap,
and the loop corrects upwards from there.

## 2. Relock time

The specification asks for relock from standby exit to lock detect within
5 µs. The relock figure of the wake bench comes from its settling run, and
the whole run on transistors is kept as a make target. Both are given below
at tt (1.80 V, 27 °C), N = 18, with band 5 and DAC code 7 kept.

| Run | View | Commit | Relock (µs) | Phase error at stop (ps) | clk_out at stop (MHz) | CPU (s) |
|---|---|---|---|---|---|---|
| wake bench, settling run (`wake_settle.sp`) | oscillator and divider behavioural, fitted to the extracted vco; other blocks schematic | 65c0c06 | 1.531 | 168 | 900.6 | 294 |
| the same, detector not cleared in standby | as above | e6455db | 1.491 | 166 | 900.6 | 213 |
| whole transistor run (`make wake-full`, `wake_full.sp`), detector not cleared in standby | extracted vco, other blocks schematic | e6455db | 1.511 | 160 | 900.7 | 1762 |
| model bench, worst over N, band and a DAC step either way | model | 209d593 | 1.38 | | | |

Both runs keep the band and code that the loop bench's lock at tt gives
(band 5, VCTRL 1.119 V, so the capture returns tap 7 at 1.098 V). Each stops
16 reference cycles after locked rises. Relock takes two reference cycles
longer than before the detector was cleared in standby: the stale up pulse
had lifted VCTRL towards its lock value, which lies above the precharged
tap, and without it the loop starts 21 mV lower. The whole transistor run
was not repeated after the change. An earlier whole transistor run, made
before the decks started VCTRL discharged and with VCTRL at 0.90 V in
standby, also gave 1.511 µs, since the precharge was complete at the divider
start in both cases.

The wake bench also checks the transistor run's first ten reference cycles.
Every one of its 9 whole feedback periods holds 18 ring cycles, and from the
first cycle to the ninth VCTRL (1.0976 to 1.1230 V) and the ring (860 to
907 MHz) both move towards 900 MHz, so the correction has the right sign.

## 3. Testbench

The wake bench (`signoff sim signoff/didfabricpll.toml wake --corner tt`)
runs four decks in one run folder at tt only, which is the corner of the
specification's row on transistors. The whole macro on transistors to lock
detect takes about 30 CPU minutes or more (Section 4), so the run is split as
the specification allows. The decks are listed below.

| Deck | Circuit | Run |
|---|---|---|
| `wake_fit.sp` | vco, output_buffer, divider and bias in band 5, N = 18 | clk_out frequency at five VCTRL levels from tap 5 to tap 12, VREG's lag behind a VCTRL step, first feedback edge after reset_b in clk_out cycles |
| `wake_settle.sp` | pfd, charge_pump, loop_filter, bias, ladder_dac and window_comparator on transistors, oscillator and divider behavioural with the fitted figures, pll_control | standby exit to 16 cycles after lock detect |
| `wake.sp` | the whole macro on transistors, pll_control | standby exit to ten reference cycles after the divider start |
| `wake_gate.sp` | as `wake_settle.sp`, with the output buffer on transistors fed by the behavioural ring, pll_control | standby exit through lock to standby again, for clk_out's gate |

The transistor run starts at the standby exit rather than in lock, so that
the regulator's wake, the precharge through the ladder's own buffer and the
divider's start are all on transistors too. `make wake-full` runs
`wake_full.sp`, the whole macro on transistors to 16 cycles after lock detect,
in build/wake_full from the includes of the last wake bench run, and `make
wake-gate-full` runs the gate run with the whole macro on transistors
(`wake_gate_full.sp`) in build/wake_gate_full the same way.

The gate run's reference is 1/18 of clk_out's frequency at tap 7 in the kept
band (from `wake_fit.sp`, near 48 MHz at tt), so the loop starts near lock
and locked rises about 25 cycles after the divider's start. The system asks
for standby two reference edges after it first sees locked, and the run
stops eight cycles after locked rose, two cycles after enable has fallen.
Its clk_out and that of the transistor run are judged as in
`doc/clock_gate.md`, section 4.

pll_control runs in Icarus through ngspice's d_cosim, compiled by `make
cosim` from `rtl/pll_control.sv` and the wrapper `rtl/pll_control_cosim.sv`,
which packs its ports into one input and one output vector. Its inputs are
sampled at half the supply by adc_bridge, and its outputs drive the macro
through dac_bridge sources from the supply with 100 ps edges and 1 kΩ, as
flip-flops would. The 50 MHz reference has 100 ps edges through 50 Ω and
clocks both the macro and the logic. The clk_out load is 200 fF.

The kept band and code are set through the register port, which the bench
drives like the system would. Three writes after reset (band 5, DAC code 7,
then the control register with run and both overrides) make the logic reload
them at the wake and go straight to acquire, as it does with a valid
capture. A real capture would need a whole band search and lock before the
standby. Code 7 is also the code that the logic precharges to when it keeps
no capture, so this run does not tell the two apart. The logic is compiled
with its ladder wait cut from 1024 cycles to 1 (`make cosim`), because the
ladder starts settled in the operating point, and the wait that a reset
leaves runs on the first wake. VCTRL and the filter's C1 float in standby,
so the decks start them at 0 V, which gives the precharge its longest way.

The run checks every 0.2 µs, from 0.6 µs after the release, whether locked
has risen, and stops 16.5 reference cycles after it (the half cycle lets the
last feedback edge in), or 5.2 µs after the release without lock, in which
case relock_us is the time simulated and lock_detected is 0. The figures are
measured by `measure/wake.py`.

## 4. CPU time

The CPU times below were taken with the machine loaded by other benches
(a load of 5 to 13 on 8 cores), so a quiet machine takes less. The whole run
on transistors came out at 2720 s once and 1762 s once, around the 30
minutes that the specification allows a corner, so the wake bench runs the
split and the whole run is a make target.

| Run | Simulated (µs) | CPU (s) |
|---|---|---|
| whole macro, 0.2 µs of standby and 0.5 µs after the release | 0.7 | 647 |
| whole macro to 16 cycles after lock detect, standby from 0.2 µs, before commit 410a807 | 2.03 | 2720 |
| whole macro to 16 cycles after lock detect, standby from 0.12 µs (`make wake-full`), commit e6455db | 1.96 | 1762 |
| wake bench: fit, settling run and transistor run, commit e6455db | 0.18, 1.94, 0.78 | 1007 |
| the same at commit 5956ca6 | 0.18, 1.94, 0.78 | 958 |
| gate run with the whole macro on transistors, commit 6ff3358 | 1.39 | 1322 |
| wake bench: fit, settling run, transistor run and gate run, commit c66daef | 0.18, 1.86, 0.78, 1.27 | 67, 196, 596, 466 (1333 in all) |
| the same at commit 65c0c06 | 0.18, 1.86, 0.78, 1.27 | 88, 294, 733, 606 (1720 in all) |

The last three rows were run with a load of 3 to 4 on the 8 cores, from
other runs, which moved the same decks' CPU by up to 50% between the two
runs of the bench.

## 5. Whole sequence on transistors

The whole sequence from reset was run once on transistors with pll_control
in d_cosim, at tt (1.80 V, 27 °C) and N = 18, as a recorded run outside CI
(`make wake-sequence CORNER=tt`, deck `benches/wake_sequence.sp`, figures
by `measure/wake_sequence.py`). Nothing is written to the logic's
registers. After the reset release the logic wakes, searches from band 4,
acquires, locks and captures its own band and code. The bench's system asks
for standby four reference edges after it first reads the locked state,
holds it for ten reference cycles and releases it, and the logic wakes with
the codes it captured and relocks. The run stops 32.5 reference cycles after
the system sees locked again, which takes in the second capture.

The deck was run at commit deedc5f. Its includes are the header and
`cells.spice` of the wake bench run at tt of the same commit (`make sim
BENCH=wake CORNER=tt`). That `cells.spice` holds the vco as Magic extracted
it from the drawn layout, flat, with devices and capacitances only (265
MOSFETs, 21 MIM capacitors, one poly resistor and 399 extracted capacitors,
no wiring resistance). It holds the other eight leaf cells (pfd,
charge_pump, loop_filter, output_buffer, divider, bias, ladder_dac and
window_comparator) as their xschem schematic netlists, with junction areas
and estimated wire loads, and the kit's SPICE netlists of the standard
cells inside them. The level above is `spice/didfabricpll.spice`.
pll_control is its RTL in Icarus, not its gate netlist, compiled with the
ladder wait cut to one cycle (`make cosim`). The figures below are
therefore those of the schematic with the extracted vco. The measurement
that read them is that of commit 33d2ce8, which adds to deedc5f's the
standby and wake entries and the times from the reset release.

### 5.1 Timeline

The run's events are given below, with times from the reset release (20 ns
into the run). A state's time is the reference edge on which the logic
enters it, a capture's is its first sample in the locked state half a cycle
later, and locked, enable and the standby pin are timed at their own
crossings of half the supply.

| Event | Time (µs) | State |
|---|---|---|
| reset released | 0 | VCTRL 0 V |
| wake (enable and precharge, band 4, tap 7) | 0.050 | |
| search starts, dwell in band 4 | 0.450 | VCTRL 1.092 V at the divider start |
| window check, then acceptance check in band 4 | 1.730, 2.130 | VCTRL 1.220 V, above tap 9 |
| step to band 5, dwell | 2.530 | |
| window check, then acceptance check in band 5 | 3.810, 4.210 | VCTRL 1.118 V, inside taps 5 to 9 |
| search ends, acquire in band 5 | 4.610 | |
| locked rises (lock detect) | 4.931 | |
| first capture done | 5.420 | band 5, code 8 |
| standby asked | 5.510 | |
| locked falls | 5.571 | |
| standby entered | 5.590 | enable falls at 5.591, codes held |
| standby released | 5.710 | VCTRL 1.123 V, VREG 1.121 V |
| wake entered | 5.770 | band 5 and code 8 reloaded |
| divider started, acquire | 6.171 | VCTRL 1.132 V |
| locked rises (relock) | 7.111 | |
| second capture done | 7.600 | band 5, code 8 |
| run stops | 7.780 | state 9 (locked), band 5 |

The search stepped once, from band 4 to band 5, and accepted band 5 without
cal_fail or a visit to the fail state. The loop had already settled during
the dwell in band 5, so lock was detected 16 reference cycles after acquire
began. lost_lock was never set.

### 5.2 Relock, captures and clk_out

The relock and the codes are given below.

| Figure | Value |
|---|---|
| relock, standby release to lock detect | 1.401 µs (specification: at most 5 µs) |
| wake state after the release | 0.060 µs |
| divider start after the release | 0.461 µs |
| first capture: band, code | 5, 8 |
| first capture: VCTRL mean, its tap | 1.1191 V, 16.1 mV below tap 8 |
| first capture: clk_out | 899.95 MHz |
| band and code reloaded at wake | 5, 8 |
| band and code held in standby | 5, 8 |
| second capture: band, code | 5, 8 |
| second capture: VCTRL mean, its tap | 1.1189 V, 16.6 mV below tap 8 |
| second capture: clk_out | 899.53 MHz |

clk_out through the whole run, counted as in `doc/clock_gate.md`, is given
below.

| Figure | Value |
|---|---|
| pulses before the first lock | 0 |
| pulses between the standby and the relock | 0 |
| pulses later than four periods after locked falls | 0 |
| runts (levels under 40% of the local period) | 0 |
| narrowest level | 49.5% of the period |
| pulses passed while locked | 1176 |
| gate opening, locked rising to the first clk_out edge | 2.79 ns at most |
| gate closing, locked falling to the last clk_out edge | 2.27 ns at most |

The standby lasted 0.2 µs, so VCTRL and VREG were still near their lock
values at the release and the regulator woke onto a charged decap. The
relock of 1.401 µs is therefore that of a short standby. The wake bench
starts VCTRL and VREG at 0 V, the longest precharge, and its settling run
gives 1.531 µs (Section 2, and again in the wake bench run of deedc5f in
Section 5.3).

Both captures returned code 8, the tap above VCTRL, where the logic means to
capture the highest tap below it (tap 7 at 1.098 V). The capture's first
strobe, at tap 8, comes three reference cycles after the DAC leaves tap 5.
At that strobe v_dac had reached 1.1267 V of tap 8's 1.1340 V, and
above_dac was set although VCTRL (1.1193 V) was 7.4 mV below v_dac. A
scratch deck outside the project, with the ladder, the comparator and the
bias cell alone at tt, gives the same. With a strobe 60 ns after the DAC
steps from tap 5 to tap 8, above_dac is set with VCTRL at 1.1193, 1.1243 and
1.1293 V. With the strobe 100 or 200 ns after the step, or with v_dac
settled at tap 8, it stays clear with VCTRL at 1.1193 V, and settled it
stays clear up to 0.4 mV below the tap. The strobe therefore comes before
the ladder and the comparator have settled from the step. The steps that
follow come from above (taps 12, 10 and 9) and were decided correctly. A code one tap high precharges 15 mV above the
lock voltage on wake, which the relock above absorbs. It also narrows the
range over which a reloaded band is kept, since a capture of 9 or more
steps the band (`doc/pll_control.rst`, section 2.4). The capture's timing
is not changed here.

### 5.3 Runs and CPU time

The runs and their CPU time (user and system, from `/usr/bin/time`) are
given below. Other work shared the machine's 8 cores for most of the runs,
at a load of 1 to 9, so a quiet machine takes less.

| Run | Corner | Commit | Simulated (µs) | CPU (s) | Wall time |
|---|---|---|---|---|---|
| wake bench (`make sim BENCH=wake`): fit, settling run, transistor run, gate run | tt | deedc5f | 0.18, 1.98, 0.78, 1.26 | 72, 219, 699, 650 (1640 in all) | 28 min 2 s |
| whole sequence (`make wake-sequence`) | tt | deedc5f | 7.80 | 7381 | 2 h 5 min 29 s |
| wake bench, for the ss_hot includes | ss_hot | 33d2ce8 | 0.18, 4.88, 0.78, 1.72 | 56, 521, 515, 396 (1487 in all) | 24 min 59 s |
| whole sequence, first attempt, stopped from outside the run | ss_hot | a395cb3 | 2.0 (last check) | 1641 | 27 min 25 s |
| whole sequence, second attempt, stopped before the relock | ss_hot | a395cb3 | 10.5 (last check) | 7758 | 2 h 9 min 44 s |

The sequence at tt cost 946 CPU seconds a simulated microsecond on average.

The wake bench at ss_hot was run only for the includes of the sequence.
Its decks keep band 5 and code 7 from the tt capture, which at ss_hot run
the ring at about 576 MHz at tap 7, so its settling run relocks only after
4.43 µs with VCTRL at 1.292 V, above tap 12, and its gate run sees no lock within its
1.72 µs, where the measurement stops with an error. None of its figures is
used.

### 5.4 The sequence at ss_hot

The sequence was also started at ss_hot (1.71 V, 125 °C) from the includes
of that wake bench run, with the deck of commit a395cb3, which writes the
state, band, locked and VCTRL to the log at each check. The first attempt
ended on a termination signal from outside the run after its check at
2 µs. The second ran for 7758 CPU seconds and was stopped at about 10.6 µs,
in acquire after the wake, before the relock, because the CPU time did not
allow it to finish. It wrote no waveforms, so no relock time, capture code
or clk_out count exists for ss_hot. Its log gives the states below, one row
for each check, with times from the start of the run.

| Time (µs) | State | Band | locked | VCTRL (V) |
|---|---|---|---|---|
| 2.0 | window check | 4 | 0 | 1.248 |
| 2.5 | dwell | 5 | 0 | 1.314 |
| 3.0 | dwell | 5 | 0 | 1.297 |
| 3.5 | window check | 5 | 0 | 1.293 |
| 4.0 | dwell | 6 | 0 | 1.248 |
| 4.5 | dwell | 6 | 0 | 1.164 |
| 5.0 | dwell | 6 | 0 | 1.168 |
| 5.5 | window check | 6 | 0 | 1.170 |
| 6.0 | dwell | 7 | 0 | 1.119 |
| 6.5 | dwell | 7 | 0 | 1.068 |
| 7.0 | dwell | 7 | 0 | 1.069 |
| 7.5 | window check | 7 | 0 | 1.070 |
| 8.0 | acquire | 7 | 0 | 1.071 |
| 8.5 | capture | 7 | 1 | 1.071 |
| 9.0 | locked state, locked low for the standby | 7 | 0 | 1.071 |
| 9.5 | wake | 7 | 0 | 1.076 |
| 10.0 | acquire | 7 | 0 | 1.070 |
| 10.5 | acquire | 7 | 0 | 1.071 |

At ss_hot the search stepped from band 4 through bands 5 and 6 to band 7,
the top band, and locked there with VCTRL near 1.071 V, between taps 7 and
8 at 1.71 V (1.043 and 1.077 V). The logic therefore uses band 7 at ss_hot
on transistors. Lock was first detected between 8.0 and 8.5 µs, the wake
reloaded band 7, and the relock had not come by 10.5 µs. Since the standby
was released between 9.0 and 9.5 µs, the relock at ss_hot took more than
1.0 µs, which is all the run can say of it.

## 6. Not covered

The wake bench (Sections 1 to 4) runs at tt only, as the specification's
row on transistors asks, and the clock gate bench checks the gate at every
corner. Its kept band and code are the loop bench's at tt rather than a
capture made in the same run. The whole sequence of Section 5 uses the
logic's own capture and ran to its end at tt only. At ss_hot it was stopped
before the relock (Section 5.4), and ff_cold was not run. Its standby lasted
0.2 µs, so a standby long enough for VCTRL and VREG to discharge between a
real capture and the wake is not run on transistors. The supply step
between capture and wake (capture at 1.89 V, wake at 1.71 V) is the model's
case and is not run on transistors. Other values of N are not run. The
capture's early first strobe (Section 5.2) is not mended.
