# didfabricpll

didfabricpll is an integer-N, supply-regulated ring PLL on SKY130 that clocks
the on-chip network fabric of a switch ASIC at 500 to 900 MHz from a 50 MHz
reference (N = 10 to 18). It runs from a 1.8 V ±5% rail shared with switching
logic, from −40 to 125 °C. The ring oscillator runs from a regulated node
VREG, and a replica-compensated linear regulator keeps the supply ripple out of
it: a 1/8 replica of the pass device drives a replica load with a small
capacitance, and its fast loop cancels the ripple that the main loop, slowed
by the 83 pF decoupling of VREG, misses.

This is release 1.1. Release 1.0 completed the specification; this release
makes the product around its rows safe to hand to a chip and cuts CI's CPU.
clk_out leaves the macro only through a glitch-free gate opened by locked and
closed on loss of lock, and the phase detector is held clear while the loop
is off. pll_control judges a reloaded band, gives up with cal_fail after
three failed rounds, watches the reference with a watchdog clocked by the
divider's output, and stops its own clock in standby through a kit clock
gate; its standby current is simulated on the flow's gate-level netlist.
The charge pump's unit current follows VCTRL over a threshold of the
ring's kind, so that the loop gain holds where the ring's gain is highest;
the crossing of slow process, 1.71 V and −40 °C, which keeps the least
phase margin, is judged by rows of its own.

The regulator, its
replica, the decoupling MOS, the ring and the band bank are drawn as one
cell, `vco`, by a Tcl script for Magic (`layout/vco.tcl`), which passes the
kit's DRC and netgen's LVS, and every bench simulates its capacitance
extraction. The whole transistor loop locks at every corner; the control
logic pll_control is SystemVerilog with a reset test, a self-checking bench
and the kit's stock OpenROAD flow (`flow/`); a phase-domain model fed by
block benches at each corner gives bandwidth, phase margin, relock and
jitter and is compared with the transistor loop's lock transient; the wake
from standby runs on transistors with pll_control in ngspice's d_cosim; and
the standby current of the whole macro is measured. The datasheet is
`doc/datasheet.rst`, whose tables `tools/datasheet_tables.py` generates from
a sign-off run (`make datasheet`).

## 1. Block diagram

```
 ref ─► pfd ─up/down─► charge_pump ──► loop_filter ──VCTRL──► vco ──osc──► output_buffer ─► clk_out (200 fF)
         ▲   in_window  I = N·Iu         R(N), C1, C2           │  regulator + replica          │
         │      │                                               │  3-stage ring + band bank     │
         └──────┼───── feedback ◄── divider (÷N, TSPC) ◄────────┼──────────── clk_div ◄─────────┘
 bias ─► unit currents to pump, regulator, comparators, ladder  └─ vreg
 ladder_dac ─► v_dac, v_high, precharge of VCTRL
 window_comparator: VCTRL > v_high, VCTRL > v_dac ─► above_high, above_dac
        │
 pll_control (ref domain): ratio, band, r_select, dac, enable, precharge, strobe, reset_b ─► analog blocks
```

## 2. Blocks

Each analog leaf is one xschem schematic in `xschem/`, with the reason for
each size written beside the device. The level above them,
`spice/didfabricpll.spice`, is hand-written SPICE, and the control logic is
`rtl/pll_control.sv`. The blocks are listed below.

| Cell | Contents | Ports |
|---|---|---|
| pfd | tri-state PFD of kit flip-flops, reset delay by kit delay cells, registered lock-window flag; ref and feedback through kit clock gates, everything held cleared while reset_b is low | ref feedback reset_b up up_b down down_b in_window vdd vss |
| charge_pump | current-steering pump, I = ratio·Iu in a 5-bit binary array, Iu a floor from bias plus (VCTRL − Vgs)/R of an LVT follower on the filter's poly so that I follows the ring's gain, dummy branch held at VCTRL by an amplifier; follower and amplifier read VCTRL through a 500 kΩ, 0.1 pF low-pass | up up_b down down_b ratio0…ratio4 bias enable vctrl vdd vss |
| loop_filter | series R and C1 with shunt C2 in four settings, C2 sized so that the loop sees C1/20 with the blocks on VCTRL, R bypass for precharge, switch wells and drivers on a filtered supply | vctrl r_select0 r_select1 precharge vdd vss |
| vco | regulator (sub-schematic `regulator`) and 3-stage ring with 3-bit band bank (sub-schematic `ring`); drawn in Magic by `layout/vco.tcl` | vctrl band0 band1 band2 enable bias osc osc_b vreg vdd vss |
| output_buffer | VREG-level inverters into a ratioed level shifter for clk_out, whose foot is a glitch-free gate opened by locked (two-stage synchroniser in the ungated clock, latch open while clk_out is low), and the ungated divider branch | osc osc_b vreg enable locked clk_out clk_div vdd vss |
| divider | TSPC 2/3 cells (sub-schematic `divider_cell`), N = 10 to 18, reset set asynchronously, retimed output | clk_div ratio0…ratio4 reset_b feedback vdd vss |
| bias | Vgs/R unit current with start-up, R of the filter's poly | enable i_pump i_regulator i_comparator i_buffer vdd vss |
| ladder_dac | 16-tap ladder from 0.47 to 0.77 VDD behind an RC low-pass, 16:1 mux, precharge buffer, output switch on a quiet rail | dac0…dac3 enable precharge bias v_high v_dac vctrl vdd vss |
| window_comparator | two strobed comparators, VCTRL (through 500 kΩ, 0.1 pF) against v_high and v_dac | vctrl v_high v_dac strobe enable bias above_high above_dac vdd vss |
| pll_control | start-up sequencer, band search, lock and loss of lock, capture and the judged reload, standby and wake, registers, on ref through one kit clock gate; reference watchdog on feedback | see section 3 |

Each analog port of `didfabricpll` that carries a code or control is the
pll_control port of the same name, bit k of a bus as the name followed by k
(`ratio[0]` drives `ratio0`); a test checks the two port lists against each
other. The analog benches of this release drive these ports from sources in
the logic's supply through 1 kΩ, except the wake bench, which runs
pll_control itself in d_cosim (`doc/wake.md`). The ring, the regulator, the model and the logic
are described in `doc/ring.md`, `doc/regulator.md`, `doc/model.md` and
`doc/pll_control.rst`, the vco's layout in `doc/layout.md`, the logic's
flow in `doc/flow.md`, the wake run in `doc/wake.md`, the standby current
in `doc/standby.md` and CI's time in `doc/ci_time.md`.

## 3. Control logic and registers

pll_control waits for the ladder filter to settle after reset, turns the
analog blocks on with VCTRL precharged from the DAC, starts the divider,
searches for a band whose lock voltage lies between taps 5 and 9 (8 agreeing
strobes a decision), counts 16 consecutive in-window cycles for lock, and
captures the band and DAC code. The comparators strobe only during search,
capture and acquire time-outs. Standby turns the regulator and ring off and
keeps the codes; wake reloads them and goes to acquire, or searches when no
valid capture exists. The capture after a wake judges the reloaded band: a
code below tap 5 or from tap 9 up steps the band as a search would. Three
rounds of search and acquire in a row without a lock set cal_fail and stop
the loop with its outputs safe (at most 83.3 µs). A watchdog clocked by
feedback clears locked and sets lost_lock when the reference stops. In
standby and in the fail state a kit clock gate stops the logic's clock; only
the standby synchroniser and the gate itself stay on the reference. The
register map is given below; addresses 6 and 7 read 0. The full description, ports, states and timing are in
`doc/pll_control.rst`.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | control | 0 | 1 | enable; 0 acts as standby |
| | | 1 | 0 | calibrate; writing 1 starts a band search, reads 0 |
| | | 2 | 0 | band_override; the band register replaces every search |
| | | 3 | 0 | dac_override; the dac register is the precharge code at wake |
| 1 | ratio | 4:0 | 18 | N; a write outside 10 to 18, or with bits 7:5 set, is refused and sets bad_write; an accepted write clears valid and starts a search |
| 2 | band | 2:0 | 4 | write: the manual band; read: the band in use |
| 3 | dac | 3:0 | 7 | write: the manual precharge code; read: the DAC code in use |
| 4 | status | 0 | 0 | locked |
| | | 1 | 0 | lost_lock, sticky; writing 1 clears it |
| | | 2 | 0 | cal_fail; cleared when a search starts |
| | | 3 | 0 | bad_write, sticky; writing 1 clears it |
| | | 7:4 | 1 | state code |
| 5 | capture | 3:0 | 7 | captured DAC code, the tap below VCTRL at lock |
| | | 6:4 | 4 | captured band |
| | | 7 | 0 | valid; a write to this register, or to address 6 or 7, sets bad_write |

## 4. Results

The vco's figures come from its extraction (Magic, capacitance only, of the
layout that `layout/vco.tcl` draws), every other cell's from its schematic
with junction areas from the kit's symbols and estimated wire loads, and the
model's from the phase-domain model fed by block benches on the same
netlists at the same corner, as the last column of each table says. Unless a
table says otherwise they were made by CI's `signoff run` on commit
6e91d27, which ended SIGNOFF OPEN for `didfabricpll.toml` (its two failed
items, sideband_tones and the decap fault, stand on the pending list) and
SIGNOFF PASS for `vco.toml`; `.ci/run` exited 0. The corners are tt
(1.80 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high R and C) and ff_cold
(ff, 1.89 V, −40 °C, low R and C); the rows named slow_cold run at ss_hot's
process, passives and supply at −40 °C. The datasheet's tables
(`doc/datasheet_tables.rst`) hold every row and printed figure of the same
run.

### 4.1 Specification rows

The rows of the specification and their figures at each corner are given
below.

| Row | Limit | tt | ss_hot | ff_cold | Bench | From |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 279.8 | 179.4 | 456.1 | oscillator | extracted vco |
| range_high (MHz) | ≥ 900 | 1673.0 | 1156.2 | 2419.6 | oscillator | extracted vco |
| band_overlap (%) | ≥ 3 | 34.5 | 33.0 | 32.7 | oscillator | extracted vco |
| supply_rejection (dB), worse tap | ≤ −25 | −32.69 | −32.72 | −32.26 | regulator | extracted vco |
| supply_equation (dB) | ≤ 3 | 1.82 | 2.09 | 1.32 | regulator | closed form against extracted vco |
| sideband (dBc) | ≤ −30 | −37.4 | −35.3 | −37.9 | sideband | extracted vco |
| sideband_stretch (dBc), stretch goal | ≤ −40 | −37.4 | −35.3 | −37.9 | sideband | extracted vco |
| sideband_tones (dBc), worst tone 1 to 100 MHz, open | ≤ −30 | −25.9 | −23.8 | −30.4 | model | model |
| divider_ratios (miscounts) | 0 | 0 | 0 | 0 | divider | schematic |
| reference_spur (dBc), worst N | ≤ −33 | −64.0 | −65.4 | −64.1 | spur | extracted vco |
| reference_spur_mismatch (dBc), worst of 10 samples | ≤ −33 | −60.8 | | | spur | extracted vco |
| bandwidth_low (MHz) | ≥ 1.0 | 1.90 | 1.86 | 1.93 | model | model |
| bandwidth_high (MHz) | ≤ 3.5 | 2.49 | 2.26 | 2.60 | model | model |
| phase_margin (°) | ≥ 50 | 60.2 | 58.7 | 60.8 | model | model |
| relock (µs) | ≤ 5 | 1.16 | 1.40 | 0.98 | model | model |
| jitter (ps rms), estimate | ≤ 12 at tt | 6.14 | 7.36 | 4.05 | model | model |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | loop | extracted vco |
| model_agreement (%) | ≤ 20 | 4.0 | 3.7 | 6.9 | loop | model against extracted vco |
| power (mW) | ≤ 14 at tt | 3.98 | | | loop | extracted vco |
| relock_transistors (µs) | ≤ 5 at tt | 1.311 | | | wake | oscillator and divider behavioural, fitted to the extracted vco; pll_control in d_cosim |
| standby_current (µA), stretch goal | ≤ 10 at tt | 4.79 | | | standby | extracted vco, other cells schematic; pll_control the flow's netlist after clock tree synthesis |
| logic_bench (failures), logic_cases | 0, ≥ 6 | 0 failures in 27 cases | | | logic | RTL |
| logic_reset (unknown outputs) | 0 | 0 | | | reset | RTL |
| flow_violations, flow_setup_slack (ns), flow_hold_slack (ns) | 0, ≥ 0, ≥ 0 | 0, 2.449, 0.104 | | | flow | routed pll_control, slow and fast Liberty |
| supply_rejection of the vco alone (dB), `signoff/vco.toml` | ≤ −25 | −34.51 | −34.89 | −31.70 | regulator | extracted vco |

The jitter row judges tt alone; its ss_hot and ff_cold figures are those
that the model bench prints.

The project's own rows are given below, from the same run. The first two
take the bands at tap 9, the highest at which pll_control accepts a band.
The divider_low rows run at 1.71 V and both ends of the temperature range
at every corner (bench `divider_low`, VCTRL precharged to the lowest DAC
tap, ring in band 7), and the table gives the worse of the two.
supply_pushing_direct is the vco's pushing by a ±25 mV supply step with
VCTRL held, less the part through VREG, stated at 900 MHz; a path that
bypasses the regulator is allotted a third of the sideband row's
amplitude, −40 dBc, which sets its limit.

| Row | Limit | tt | ss_hot | ff_cold | Bench | From |
|---|---|---|---|---|---|---|
| range_high_accept (MHz) | ≥ 900 | 1412.1 | 973.5 | 2062.8 | oscillator | extracted vco |
| band_overlap_accept (%) | ≥ 3 | 12.6 | 11.2 | 11.5 | oscillator | extracted vco |
| divider_low_vreg, clk_out_low_vreg (miscounts, missed edges) | 0 | 0 | 0 | 0 | divider_low | extracted vco |
| clk_out_duty_low_vreg (%), 1.71 V, −40 and 125 °C | 40 to 60 | 52.3, 47.7 | 53.7, 47.8 | 50.5, 47.8 | divider_low | extracted vco |
| clk_out_pulses_before_lock, clk_out_runts, clk_out_pulses_after_unlock | 0 | 0 | | | wake | extracted vco |
| clk_out_gate_runts, clk_out_gate_closed | 0 | 0 | 0 | 0 | clock_gate | schematic |
| clk_out_gate_margin (ps) | ≥ 0 | 116.4 | 141.9 | 93.7 | clock_gate | schematic |
| supply_pushing_direct (MHz/V) | −16 to 16 | −7.16 | 0.67 | −4.57 | pushing | extracted vco |
| pump_ratio (%) | ≤ 2 | 0.156 | 0.165 | 0.153 | pump | schematic |
| phase_margin_slow_cold (°), ss, 1.71 V, −40 °C | ≥ 50 | | 53.4 | | model | model |
| bandwidth_low_slow_cold (MHz), ss, 1.71 V, −40 °C | ≥ 1.0 | | 2.28 | | model | model |
| bandwidth_high_slow_cold (MHz), ss, 1.71 V, −40 °C | ≤ 3.5 | | 3.08 | | model | model |

The jitter is an estimate from simulated sensitivities (the ring's impulse
sensitivity function from charge kicks on the extracted ring, the
regulator's `.ac`) and device noise (`.noise` at the cycle's bias points, on
the schematic of the ring and the regulator, since device noise is per
device), integrated from 10 kHz to 25 MHz at 900 MHz; its reference path is
an assumed 100 fs an edge.

### 4.2 The loop and the model

The whole transistor loop at N = 18 (bench `loop`, extracted vco) picks its
band by open-loop probes at both window taps, presets VCTRL near its lock
value and starts the reference 1 ns ahead of the divider's first edge. The
model, fed by block decks at the loop's band and lock voltage and started
from the same measured errors, predicts the lock transient; model_error_pct
is the largest of the settling-time, peak and overshoot gaps (`doc/model.md`,
section 12). The closed run is looked at every 0.05 µs from 0.5 µs and
stopped once the last 16 reference cycles lie within 80 ps. The figures are
given below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 5 | 6 | 3 |
| preset clk_out frequency error (%) | 0.11 | 3.59 | 0.06 |
| lock time, phase error within 100 ps (µs) | 0.38 | 1.42 | 0.28 |
| phase error, mean of the last 16 cycles (ps) | −34.7 | −61.8 | −12.9 |
| settling to 100 ps, transistors (µs) | 0.378 | 1.417 | 0.278 |
| settling to 100 ps, model (µs) | 0.385 | 1.377 | 0.285 |
| overshoot, transistors (ps) | 165.1 | 2522.8 | 135.4 |
| overshoot, model (ps) | 158.6 | 2617.1 | 126.0 |
| pump's zero-skew charge (fC) | −0.532 | −0.440 | −0.725 |
| model_error_pct | 4.0 | 3.7 | 6.9 |

At ss_hot the run is a pull-in from a preset 3.6% high (932.4 MHz), not a
1 ns phase step alone: the operating point of the band probe at tap 12 put
the up switches' well in the charge pump at 3.9·10⁸ V and VCTRL at 2.22 V,
so the probe read 1478 MHz and the preset voltage came out 20 mV above the
lock voltage (1.191 against 1.171 V). The loop bench sets no nodeset on
that well, as the model bench's pump deck does
(`doc/failures/model-pump-deck-operating-point.md`); the item is on the open
list as loop_probe_operating_point. The model follows that pull-in within
3.7%.

The model's agreement rests on the pump's net charge at zero skew; the
charge deck that measures it steps 10 ps at most across the pump's pulses,
since 40 ps steps missed a sixth of it
(`doc/failures/model-loop-agreement-extracted-ff-cold.md`).

The wake from standby (bench `wake`, tt, N = 18, band 5 and DAC code 7 kept
through the register port) runs pll_control in d_cosim. The whole macro on
transistors to lock detect takes about 30 CPU minutes, so the bench runs the
split that the specification allows: a settling run with the oscillator and
divider behavioural, fitted to the extracted vco at the corner, which gives
relock_us = 1.311 µs, and the wake with ten reference cycles on
transistors alone (each of its 9 whole feedback periods holds 18 clk_out
cycles, and clk_out moves from 849.6 to 911.8 MHz as the loop pulls it
through 900 MHz). `make wake-full` runs the whole macro on transistors to
lock detect, which gave 1.511 µs (commit e6455db, `doc/wake.md`), before
the pump current followed VCTRL; it was not run again.

`doc/plots/loop_lock.png` shows the lock transient at tt, transistors
against the model. `doc/plots/model_tuning.png` shows the tuning curves of
the eight bands at the three corners and `doc/plots/model_phase_noise.png`
the closed-loop phase noise by source at tt, both drawn from the model
bench's runs of the CI run named above.

### 4.3 Supply sideband by path

The paths were measured in release 0.2, on the schematic with its estimated
wire loads, and were not run again on the drawn vco
(`doc/ring.md`, section 4.2). After every mend of that release the
regulator's own supply was the largest path (−41.7 dBc at tt alone), the
band decoder's path nearly opposite to it (−49.9 dBc at 88°), and the four
blocks on VCTRL together −62.2 dBc. The model's sideband now carries the
band decoder's path, measured by the model bench's ring supply deck with the
regulator in place (`doc/model.md`). The model's worst tone over 1 to 100 MHz
is −25.9 dBc at tt, at 2.19 MHz near the loop's bandwidth, against the
row's 20 MHz tone.

### 4.4 Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run`
applies to a copy. With the vco drawn, a fault in it changes its drawing as
well as its schematic, since the benches simulate the extraction. Their
outcome is given below (same run).

| Fault | Row | Outcome |
|---|---|---|
| vco_vreg_via_missing, the three via2 between the VREG strap and the ring's bus left out (`signoff/vco.toml`) | lvs | caught: lvs fails on the vco, 65 nets in the layout against 64 in the schematic |
| ring_pmos_body_vdd, the ring PMOS bodies on VDD, in the schematic and the drawing | supply_pushing_direct | caught: −82.2, −66.5 and −69.3 MHz/V at tt, ss_hot and ff_cold against −16 to 16 (unfaulted −7.2, 0.7 and −4.6) |
| pump_ratio_bits_swapped, weights of ratio[3] and ratio[4] exchanged | pump_ratio | caught: 223.9% at every corner against ≤ 2% (unfaulted 0.15 to 0.17%) |
| band_search_wrong_way, band search steps the wrong way | logic_bench | caught: 170 failures in 27 cases |
| regulator_decap_open, the decoupling MOS's gates on VSS, in the schematic and the drawing | supply_rejection | listed miss: psr_db −28.23 dB at tt and −25.37 dB at ss_hot, under the −25 dB row (the replica loop holds it); at ff_cold the faulted run gives no value, since the VCTRL to VREG response no longer falls 3 dB in the swept range |

### 4.5 CPU time

`.ci/run` of commit 937e10d, whose circuits and benches are those of
6e91d27, on a clean clone with an empty HOME took 244.9 CPU minutes
(14,555 s user, 138 s system) and 51.1 minutes of wall time on 8 cores
(`/usr/bin/time`) with nothing else running, and exited 0; its figures are
those of the run of 6e91d27 to the last digit of `spec/values.csv`. The
spur bench took 2,897 CPU s over its 13 runs, the loop bench 3,765 s and the
model bench 2,123 s over its four runs, the crossing's among them (each
bench's `cpu_s`). The run of 6e91d27 took 318.5 CPU minutes under the same
conditions, every bench 1.2 to 1.6 times its figure here, so runs on this
machine spread that much. The 170 CPU minutes that a 2-core machine needs
are not met, and the item stands on the open list. `doc/ci_time.md` gives
each bench's CPU in earlier runs, the cuts made and the trials not kept.

### 4.6 Layout

`signoff run signoff/vco.toml` judges the drawn vco: drc, lvs and pex pass,
the vco alone holds its supply rejection at every corner and the planted
layout fault fails lvs. The vco is 29,133 µm² and carries 1,426 fF of
extracted wiring. Its floorplan, checks and wiring are described in
`doc/layout.md`, and `doc/plots/vco_layout.png` shows it. Against the bare
schematic the drawn ring runs at 0.71 to 0.96 of its frequency at tt, the
fastest band lowest (`doc/band_ratio.md`). The logic's routed block
(sky130hd, 145.74 µm square) is shown in `doc/plots/flow_layout.png`
(`doc/flow.md`).

## 5. Open items and known limits

Everything not met is listed in `signoff/pending`, which CI prints. The
items are below.

- CI's CPU: 244.9 CPU minutes for `.ci/run` of 937e10d with nothing else
  running (318.5 for the same circuits and benches at 6e91d27), against the
  170 that a 2-core machine needs; the spur bench's runs at every N with
  its ten mismatch samples, the loop bench's three corners and the model
  bench take most of it (section 4.5).
- sideband_tones, the worst supply tone from 100 kHz to 100 MHz closed
  loop, misses −30 dBc at tt and ss_hot (−25.9 and −23.8 dBc, model, CI run
  of 6e91d27); release 1.3 carries it.
- The stretch sideband of −40 dBc is missed on the drawn vco (−37.4 |
  −35.3 | −37.9 dBc at tt, ss_hot and ff_cold), where the regulator's own
  supply path is the mend that remains (a cascode on its input pairs, not
  tried). The other stretch goal, the 10 µA standby current, is met
  (4.79 µA at tt).
- At ss_hot the loop bench's band probe at tap 12 started from an operating
  point with the up switches' well at 3.9·10⁸ V, so the transistor loop
  there pulls in from a preset 3.6% high (section 4.2); the bench sets no
  nodeset on that well yet.
- The decap fault is a listed miss: without its decap the regulator still
  holds the −25 dB row, since the replica loop carries the rejection.
- The model bench was run once at every crossing of 1.71 and 1.89 V with
  −40 and 125 °C at tt, ss and ff (`doc/model.md`, section 10.1), and its
  rows phase_margin_slow_cold and the bandwidth's two run in CI at ss,
  1.71 V, −40 °C; the other benches were not run again at the crossings on
  the drawn vco, except by the divider_low rows. At ss, 1.71 V, −40 °C the
  model bench reads an output buffer delay sensitivity of 917 ps/V, which
  puts the model's 20 MHz sideband at −23.4 dBc; the transistor sideband
  bench was not run there, and the item is on the open list.
- The ring's tuning exponent S is 1.7 to 2.5, not the planned 0.94 to 1.4,
  so K_vco at 900 MHz is 1.25 to 2.75 GHz/V over the corners and crossings
  against the planned 0.68 to 1.1 GHz/V; the pump's unit current follows
  VCTRL over a threshold of the ring's kind to hold the loop gain
  (`doc/model.md`, sections 10 and 10.1).
- The jitter allocation is not kept source by source (the filter resistor's
  share is the largest), while the total holds the 12 ps row.
- The loop and the wake were run at N = 18 only; the model covers N = 10 to
  18.

## 6. Set-up and use

The project needs ngspice, xschem, Magic, netgen, KLayout (with its Python
module, for the layout plots), Tcl, Icarus Verilog, Yosys, OpenROAD with
the stock flow in `$FLOW_HOME`, Python 3 with NumPy, SciPy, Matplotlib and
cocotb, the sky130A PDK under `$PDK_ROOT`, and the sign-off command
`signoff`, which is installed on the project's machines and is not part of
this repository. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has failures that are all on the
pending list.

The tests are run by

    make test

which installs the Python packages it needs first. `.ci/run` builds the
netlists and the vco's GDS (`make layout`), runs the tests and then
`signoff run` on each configuration in `signoff/`: `didfabricpll.toml` for
the whole PLL and `vco.toml` for the drawn vco. One bench at one corner is
run by `make sim BENCH=regulator CORNER=ss_hot`, the locked loop at tt by
`make loop`, the logic's flow by `make flow`, the whole transistor wake run
by `make wake-full`, and the model's plots by `make plots` and `make
loop-plot`. `make layout-plot` and `make flow-plot` draw the layout plots,
`make band-ratio` writes `doc/band_ratio.md`, and `make datasheet
RUN=build/signoff COMMIT=...` writes the datasheet's tables from a
sign-off run.

## 7. References

- Hoh-Young Heo and Hang-Geun Jeong, "An Analysis of a VCO Voltage Regulator
  for Reducing the Effect of Power Supply Noise" (in Korean), Eq. (1) to (5):
  the regulator's supply rejection with C_GS and C_X.
- Se-Hoon Park, "A Study on Phase-Noise and Jitter due to the Power Supply
  Noise of the CMOS Ring Oscillator" (in Korean), Eq. (2) and (7): supply
  ripple as narrowband phase modulation.
- E. Alon et al., "Replica compensated linear regulators for supply-regulated
  phase-locked loops", IEEE J. Solid-State Circuits, vol. 41, Feb. 2006.
