# Clock gate on clk_out

## 1. Design

clk_out reaches the fabric only while pll_control's `locked` is high. The
gate sits in the output buffer's level shifter, so the clock path keeps the
devices it had before. ME3, the shifter's foot under ML1, and ML5, beside
ML2, take the gate's enable `gate_open` in place of the block's enable, so
that the node pull_up is a NAND of osc_buffered and gate_open, and MD3 holds
clk_out low whenever the gate is closed. The divider's branch, clk_div, is
not gated.

gate_open may change only while osc_buffered is low, when ML1 is off and the
NAND's output is held high by ML2. A latch holds it. Its clock, gate_clock,
is clk_div buffered by two inverters, which is high while clk_out is low, and
the latch passes its input while gate_clock is high. The latch is drawn from
transistors (a clocked inverter, a NOR with the inverted enable, and a
keeper), since the kit's latches take about 0.6 ns from gate to output at
the slow corner (its Liberty at ss, 1.60 V, 100 °C), more than half a period
at 900 MHz.

`locked` comes from pll_control in the reference domain, so two kit
flip-flops (sky130_fd_sc_hd__dfrtp_1) synchronise it to clk_div. They are
clocked as the latch closes (gate_clock_b rising, near the rising edge of
clk_out), so their output changes a clock-to-output delay after the latch
has closed and is settled before it opens half a period later. At a slow
corner the output may arrive while the latch is open, in which case it
passes within the same low half of the clock. Both flip-flops are cleared
by `enable`, and the NOR closes the gate at once when enable falls, so the
gate is closed from power-up and whenever the block is off. pll_control
drops locked one reference cycle before it drops enable, so the gate has
closed on a low half of the clock before the ring stops.

The gate opens two or three clk_out periods after locked rises and closes
as long after it falls. Every pulse that leaves the macro is whole: the first
after an opening and the last before a closing are as wide as their
neighbours.

## 2. Devices

The devices added to the output buffer are listed below, with the reason for
each size. The schematic (`xschem/output_buffer.sch`) gives the same reasons
beside each device.

| Device | Size (µm) | Reason |
|---|---|---|
| MG1, MG2 | 0.64, 1.28 | inverter on clk_div: a light load there, and it drives both flip-flop clocks and the latch |
| MG3, MG4 | 0.42, 0.84 | second inverter, drives only two latch gates |
| xsync1, xsync2 | kit dfrtp_1 | synchroniser, cleared while enable is low; the second stage gets a whole period to resolve |
| MC1 to MC4 | 2.0, 2.0, 1.0, 1.0 | clocked inverter of the latch, wide enough that hold_b moves within about 70 ps at ss_hot |
| MN1 to MN4 | 4.0, 4.0, 1.0, 1.0 | NOR of hold_b and the inverted enable: the PMOS pair drives gate_open (ME3's 10 µm and ML5) within about 80 ps at ss_hot |
| MF1 to MF4 | 0.42 each | keeper, off whenever the clocked inverter drives |
| MK1, MK2 | 0.42, 0.84 | inverter of gate_open for MD3 |

## 3. Timing at the corners

The clock gate bench (`benches/clock_gate.sp`) drives two buffers from the
divider bench's clean ring outputs at 990 MHz, with VREG at DAC taps 5 and
9, between which pll_control accepts a band and so can hold locked high. At
ss_hot band 7 reaches 974 MHz at tap 9, so 990 MHz is the fastest clock that
the gate meets in lock. locked, from the logic's supply through 1 kΩ, toggles
48 times at phases that step by 1/48 of the clock period (21 ps), and enable
then falls with the gate closed. The gate's margin is the least time between
an edge of gate_open and the edges of osc_buffered around it. The capture
slack is the least time from an edge of the first flip-flop's output to the
next clock edge of the second, and must exceed the kit flip-flop's setup
time (about 0.2 ns at the slow corner). The figures are given below
(schematic, `signoff sim` of bench `clock_gate`, commit c66daef).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| runts, both buffers | 0 | 0 | 0 |
| pulses while locked is low, both buffers | 0 | 0 | 0 |
| narrowest level (% of period) | 47.9 | 47.8 | 47.8 |
| gate margin at tap 5 (ps) | 116 | 142 | 94 |
| gate margin at tap 9 (ps) | 151 | 192 | 116 |
| capture slack (ps) | 780 | 588 | 837 |
| gate opening after locked (ns) | 3.30 | 3.43 | 3.20 |
| gate closing after locked (ns) | 2.86 | 2.94 | 2.77 |
| CPU (s) | 50 | 48 | 61 |

Every edge of gate_open falls at the same place in the clock's low half at
each corner, 94 to 192 ps after osc_buffered falls and 260 to 380 ps before
it rises, so at 990 MHz the synchroniser's output is settled before the latch
opens even at ss_hot. With VREG at the lowest DAC tap (0.47 VDD) at tt the
margin falls to 27 ps (an earlier run of the bench with VREG at taps 0 and
15, commit 1d83068). There pll_control can't be locked, but the gate can
close after a loss of lock: an edge of gate_open that came before
osc_buffered had fallen would shorten the last pulse by that much, not cut
it to a runt. At ss_hot with VREG at the lowest tap the buffer's VREG stages
do not swing at 990 MHz at all (osc_buffered 0.11 to 0.49 V, the same run),
with or without the gate, while the ring itself runs near 180 MHz there.

The bench was also run once outside CI at the two crossings of process,
supply and temperature, at commit c66daef. At ff, 1.71 V, 125 °C it gave no
runt, a gate margin of 79 ps and a capture slack of 808 ps. At ss, 1.71 V,
−40 °C the gate margin was 147 ps and the capture slack 550 ps, but at tap
5 every low level of clk_out was 38% of the period (218 runts), since the
fall of clk_out, through the VREG-level pull_down stage and MD1, is slow
there and stretches the high level; no edge of gate_open falls in those
levels. At 900 MHz, the highest clk_out of the specification, the
narrowest level there was 46.2% and no runt was found.

## 4. Through a wake, lock and standby

The wake bench counts clk_out's pulses with pll_control in d_cosim in two
runs at tt (`doc/wake.md`). Its transistor run takes the whole macro on
transistors from standby through enable, the ring's start, the precharge and
the divider's start to ten reference cycles later, with locked low
throughout. Its gate run, with the oscillator and divider behavioural as in
the settling run and the output buffer on transistors, goes from standby
through lock, asks for standby again two reference edges after locked
rises, and runs until two cycles after enable has fallen. Its reference is
set to 1/18 of the kept band's frequency at the precharged tap, so that lock
comes about 25 cycles after the divider's start. The phase at which locked
reaches the buffer is whatever the logic and the loop give. The figures are
given below (schematic with the vco extracted, `signoff sim` of bench
`wake`, commit c66daef).

| Figure | Transistor run | Gate run |
|---|---|---|
| clk_out pulses before lock | 0 | 0 |
| clk_out pulses while locked | | 90 |
| clk_out pulses later than four periods after locked falls | | 0 |
| runts | 0 | 0 |
| narrowest level (% of period) | | 47.6 |
| gate opening, closing after locked (ns) | | 3.25, 2.64 |
| enable falls after locked (ns) | | 20.9 |
| CPU (s) | 596 | 466 |

The same gate run with the whole macro on transistors (`make wake-gate-full`,
`benches/wake_gate_full.sp`, commit 6ff3358 under the name wake_gate.sp)
gave 0 pulses before lock, 90 while locked, 0 after, no runt, a narrowest
level of 49.5% of the period, and the gate opening 3.06 ns and closing
2.45 ns after locked, in 1322 s of CPU.

## 5. Rows

The rows of the gate are given below, with the corners they run at. The
runs with pll_control in d_cosim are long (the wake bench takes 1333 s of
CPU at tt, of which the gate run 466 s), so they run at tt, as the relock
row on transistors does. The clock gate bench takes about a minute a corner
and checks the synchroniser and the latch at every corner, since ss_hot
leaves the least capture slack and ff_cold the least gate margin.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| clk_out_pulses_before_lock | wake.clk_out_pulses_before_lock | 0 | tt |
| clk_out_runts | wake.clk_out_runts | 0 | tt |
| clk_out_pulses_after_unlock | wake.clk_out_pulses_after_unlock | 0 | tt |
| clk_out_gate_runts | clock_gate.runts | 0 | every corner |
| clk_out_gate_margin | clock_gate.gate_margin_ps | ≥ 0 | every corner |
| clk_out_gate_closed | clock_gate.pulses_unlocked | 0 | every corner |

## 6. Cost and what is not covered

The synchroniser's flip-flops and the clock inverters switch on every clock
cycle. At 990 MHz they raise the output buffer's supply current from
0.637 mA to 0.683 mA at tt (bench `divider`, before and after, commits
915a928 and 6ff3358). The buffer's delay sensitivity to VDD, which the
sideband row depends on, moves by 0.2 ps/V at most, and the sideband by
0.01 dB, as given below.

| Corner | sideband before (dBc) | after (dBc) | buffer_ps_per_v before | after |
|---|---|---|---|---|
| tt | −39.37 | −39.37 | 3.38 | 3.43 |
| ss_hot | −36.56 | −36.57 | 15.62 | 15.81 |

These come from bench `sideband` (extracted vco, other cells schematic,
`signoff sim` at commits 915a928 and 6ff3358).

The runs with pll_control run at tt only. Metastability of the first
flip-flop is not simulated: locked changes a few times in a session, and the
second flip-flop gives it a whole clock period less the clock-to-output
delay (the capture slack above) to resolve.
