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
reset_b. reset_b rises just after a reference edge, so the first reference
edge that reaches the detector is the next one, a whole cycle later, as is
the divider's first feedback edge. The pump therefore stays idle until the
two meet, and the loop starts from the precharged VCTRL with the phase
error of the divider's first count. clk_out stays low throughout, since the
output buffer's gate opens only when locked rises (`doc/clock_gate.md`).

The events of one wake at tt are given below, from the transistor run of the
wake bench (extracted vco, other blocks schematic, pll_control in d_cosim,
`signoff sim` at commit c66daef), with times from the fall of standby.
clk_out does not run before lock, so the frequencies are the ring's, read at
the divider's input clk_div.

| Event | Time (µs) | State |
|---|---|---|
| standby released | 0 | VCTRL 0 V, VREG 0 V |
| enable and precharge asserted | 0.051 | band 5 and code 7 reloaded |
| precharge released, divider started | 0.451 | VCTRL 1.0947 V (tap 7), VREG 1.0956 V |
| first reference edge after the start | 0.470 | phase error +1.57 ns |
| first reference cycle | 0.470 to 0.490 | VCTRL 1.0975 V mean, ring 859 MHz |
| ninth reference cycle | 0.630 to 0.650 | VCTRL 1.1229 V mean, ring 907 MHz, phase error +3.70 ns at its end |
| locked asserted | 1.531 | settling run (Section 2) |

Before the detector was cleared in standby (commit e6455db), its up
flip-flop was set by the first reference edge after the divider stopped, so
the pump sourced current from the divider's start to its first feedback
edge. That current lifted VCTRL through the filter's resistor to 1.1406 V
over the first cycle and ran the ring at 949 MHz, 5% above its target, and
the ninth cycle ran at 892 MHz with the phase error at +2.59 ns. Now the
first cycle runs at 859 MHz, the ring's frequency at the precharged tap,
and the loop corrects upwards from there.

## 2. Relock time

The specification asks for relock from standby exit to lock detect within
5 µs. The relock figure of the wake bench comes from its settling run, and
the whole run on transistors is kept as a make target. Both are given below
at tt (1.80 V, 27 °C), N = 18, with band 5 and DAC code 7 kept.

| Run | View | Commit | Relock (µs) | Phase error at stop (ps) | clk_out at stop (MHz) | CPU (s) |
|---|---|---|---|---|---|---|
| wake bench, settling run (`wake_settle.sp`) | oscillator and divider behavioural, fitted to the extracted vco; other blocks schematic | c66daef | 1.531 | 205 | 900.6 | 196 |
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
first cycle to the ninth VCTRL (1.0975 to 1.1229 V) and the ring (859 to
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

The last two rows were run with a load of about 4 on the 8 cores.

## 5. Not covered

Only tt is run, as the specification's row on transistors asks, and the
clock gate bench checks the gate at every corner. The supply
step between capture and wake (capture at 1.89 V, wake at 1.71 V) is the
model's case and is not run on transistors. Other values of N and other kept
codes are not run, and the kept band and code are the loop bench's at tt
rather than a capture made in the same run.
