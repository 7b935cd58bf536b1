# didfabricpll

didfabricpll is an integer-N, supply-regulated ring PLL on SKY130 that clocks
the on-chip network fabric of a switch ASIC at 500 to 900 MHz from a 50 MHz
reference (N = 10 to 18). It runs from a 1.8 V ±5% rail shared with switching
logic, from −40 to 125 °C. The ring oscillator runs from a regulated node
VREG, and a replica-compensated linear regulator keeps the supply ripple out of
it: a 1/8 replica of the pass device drives a replica load with a small
capacitance, and its fast loop cancels the ripple that the main loop, slowed
by the 83 pF decoupling of VREG, misses.

This is release 0.2: the whole transistor loop locking at every corner, the
control logic pll_control in SystemVerilog with its reset test and
self-checking bench, and a phase-domain model fed by block benches at each
corner, which gives bandwidth, phase margin, relock and jitter and is
compared with the transistor loop's lock transient. The layout, the stock
digital flow of pll_control and the transistor wake run are later releases.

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
| pfd | tri-state PFD of kit flip-flops, reset delay by kit delay cells, registered lock-window flag | ref feedback up up_b down down_b in_window vdd vss |
| charge_pump | current-steering pump, I = ratio·Iu in a 5-bit binary array, dummy branch held at VCTRL by an amplifier that reads VCTRL through a 500 kΩ, 0.1 pF low-pass | up up_b down down_b ratio0…ratio4 bias enable vctrl vdd vss |
| loop_filter | series R and C1 with shunt C2 = C1/20 in four settings, R bypass for precharge, switch wells and drivers on a filtered supply | vctrl r_select0 r_select1 precharge vdd vss |
| vco | regulator (sub-schematic `regulator`) and 3-stage ring with 3-bit band bank (sub-schematic `ring`) | vctrl band0 band1 band2 enable bias osc osc_b vreg vdd vss |
| output_buffer | VREG-level inverters into a ratioed level shifter for clk_out, enable on the VDD side, and the divider branch | osc osc_b vreg enable clk_out clk_div vdd vss |
| divider | TSPC 2/3 cells (sub-schematic `divider_cell`), N = 10 to 18, reset set asynchronously, retimed output | clk_div ratio0…ratio4 reset_b feedback vdd vss |
| bias | Vgs/R unit current with start-up, R of the filter's poly | enable i_pump i_regulator i_comparator i_buffer vdd vss |
| ladder_dac | 16-tap ladder from 0.47 to 0.77 VDD behind an RC low-pass, 16:1 mux, precharge buffer, output switch on a quiet rail | dac0…dac3 enable precharge bias v_high v_dac vctrl vdd vss |
| window_comparator | two strobed comparators, VCTRL (through 500 kΩ, 0.1 pF) against v_high and v_dac | vctrl v_high v_dac strobe enable bias above_high above_dac vdd vss |
| pll_control | start-up sequencer, band search, lock and loss of lock, capture, standby and wake, registers; one clock domain (ref) | see section 3 |

Each analog port of `didfabricpll` that carries a code or control is the
pll_control port of the same name, bit k of a bus as the name followed by k
(`ratio[0]` drives `ratio0`); a test checks the two port lists against each
other. The analog benches of this release drive these ports from sources in
the logic's supply through 1 kΩ; the transistor run with pll_control in
d_cosim is release 1.0's. The ring, the regulator, the model and the logic
are described in `doc/ring.md`, `doc/regulator.md`, `doc/model.md` and
`doc/pll_control.rst`.

## 3. Control logic and registers

pll_control waits for the ladder filter to settle after reset, turns the
analog blocks on with VCTRL precharged from the DAC, starts the divider,
searches for a band whose lock voltage lies between taps 5 and 9 (8 agreeing
strobes a decision), counts 16 consecutive in-window cycles for lock, and
captures the band and DAC code. The comparators strobe only during search,
capture and acquire time-outs. Standby turns the regulator and ring off and
keeps the codes; wake reloads them and goes to acquire, or searches when no
valid capture exists. The register map is given below; addresses 6 and 7
read 0. The full description, ports, states and timing are in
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

All figures below come from the schematics, with junction areas from the
kit's symbols and estimated wire loads on every cell (in release 0.1 bias,
ladder_dac and window_comparator had none), or from the phase-domain model
fed by schematic block benches at the same corner, as the last column of
each table says. Unless a table says otherwise they were made by CI's
`signoff run` on commit 15c9ab3, which ended SIGNOFF FAIL on one error:
the spur bench gave up balancing N = 10 at mismatch sample 10, where its
Newton steps overshot back and forth across balance. The deck now takes the
secant across a change of sign (commit c929a3f), and the ten samples
were run again by `signoff sim` on it (worst −63.9 dBc, sample 10). The
tt figure is unchanged, and the other nine samples moved by up to 2.7 dB
from CI's, since their balanced skews moved with the new secant. Every other row met or
stood on the open list. The commits after 15c9ab3 change that deck,
documents, plots, two refactors of measurement and plot helpers, and the
open list. The corners are tt (1.80 V, 27 °C),
ss_hot (ss, 1.71 V, 125 °C, high R and C) and ff_cold (ff, 1.89 V, −40 °C,
low R and C).

### 4.1 Specification rows

The rows of the specification and their figures at each corner are given
below.

| Row | Limit | tt | ss_hot | ff_cold | Bench | From |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 264.5 | 178.1 | 410.4 | oscillator | schematic |
| range_high (MHz) | ≥ 900 | 1552 | 1102 | 2166 | oscillator | schematic |
| band_overlap (%) | ≥ 3 | 28.7 | 24.8 | 30.0 | oscillator | schematic |
| supply_rejection (dB), worse tap | ≤ −25 | −36.91 | −37.01 | −36.43 | regulator | schematic |
| supply_equation (dB) | ≤ 3 | 1.04 | 1.27 | 0.53 | regulator | closed form against schematic |
| sideband (dBc) | ≤ −30 | −45.2 | −40.7 | −42.6 | sideband | schematic |
| sideband_stretch (dBc) | ≤ −40 | −45.2 | −40.7 | −42.6 | sideband | schematic |
| divider_ratios (miscounts) | 0 | 0 | 0 | 0 | divider | schematic |
| reference_spur (dBc), worst N | ≤ −33 | −71.0 | −69.0 | −69.2 | spur | schematic |
| reference_spur_mismatch (dBc), worst of 10 samples | ≤ −33 | −63.9 | | | spur | schematic |
| bandwidth_low (MHz) | ≥ 1.0 | 1.26 | 1.12 | 1.38 | model | model |
| bandwidth_high (MHz) | ≤ 3.5 | 1.95 | 1.64 | 2.15 | model | model |
| phase_margin (°) | ≥ 50 | 60.5 | 59.4 | 60.3 | model | model |
| relock (µs) | ≤ 5 | 1.36 | 1.68 | 1.14 | model | model |
| jitter (ps rms), estimate | ≤ 12 at tt | 5.93 | 7.57 | 4.42 | model | model |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | loop | schematic |
| model_agreement (%) | ≤ 20 | 5.1 | 7.3 | 13.6 | loop | model against schematic |
| power (mW) | ≤ 14 at tt | 3.82 | 3.41 | 4.33 | loop | schematic |
| logic_bench (failures), logic_cases | 0, ≥ 6 | 0 failures in 20 cases | | | logic | RTL |
| logic_reset (unknown outputs) | 0 | 0 | | | reset | RTL |

The project's own rows, at 1.71 V and both ends of the temperature range at
every corner (bench `divider_low`, VCTRL precharged to the lowest DAC tap,
ring in band 7), hold with 0 miscounts and 0 missing clk_out edges, and
clk_out's duty cycle is 48.3 to 52.1%. The jitter is an estimate from
simulated sensitivities (the ring's impulse sensitivity function from charge
kicks, the regulator's `.ac`) and device noise (`.noise` at the cycle's bias
points), integrated from 10 kHz to 25 MHz at 900 MHz; its reference path is
an assumed 100 fs an edge. The row judges it at tt only. Its sources at tt
are the filter resistor (4.7 ps), the regulator (2.7 ps), the pump (2.0 ps),
the ring (1.3 ps) and the reference path (0.04 ps), in the same run
(`doc/model.md`, section 9).

### 4.2 Design review figures

The figures that the design review asks for, from the same runs, are given
below. The regulator's are the worse of the two window taps (5 and 12).

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| VCTRL→VREG pole (MHz), lower tap | 64.3 | 45.4 | 86.1 | regulator |
| supply rejection at 20 MHz, .ac (dB), worse tap | −39.8 | −40.6 | −39.4 | regulator |
| frozen against running ring at 20 MHz (dB), worse tap | 0.33 | 0.21 | 0.22 | regulator |
| buffer delay sensitivity (ps/V) | 3.2 | 15.6 | 5.2 | sideband |
| model sideband at 20 MHz (dBc) | −39.4 | −41.3 | −39.3 | model |
| model's worst tone, 1 to 100 MHz (dBc at MHz) | −23.5 at 1.32 | −22.2 at 1.00 | −24.8 at 1.33 | model |

The model puts the worst supply tone near 1.3 MHz, just under the loop's
bandwidth, where the loop's error transfer peaks and the ring's phase
modulation index is large; a 50 mVpp tone there gives about −23 dBc against
the −39 dBc of the 20 MHz tone that the row names. The model leaves out the
band decoder's direct VDD path, which is opposite in sign to the VREG path,
and the transistor path decks at tt read 5 to 7 dB below the model's
open-loop figure under 5 MHz (`doc/ring.md`, section 4.6), so this figure is
pessimistic; it is on the open list. No closed-loop transistor run with a
tone near the loop's bandwidth was made.

### 4.3 Crossings

The crossings of the ranges, run by `signoff sim` with the corner's supply
and temperature moved, are given below (schematic). The oscillator figures
come from commit 07c8f2c, whose circuits are those of the CI run, the
sideband and buffer figures from commit d00f89a's circuits, the same, and
the regulator's from commit 04e3723's, before the output buffer's mend.

| Crossing | low_mhz | high_mhz | overlap_pct | Sideband (dBc) | Buffer (ps/V) | psr_db (dB) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C | 155.6 | 1350 | 45.0 | −35.9 | 37.9 | −38.55 |
| ff, 1.71 V, 125 °C | 314.2 | 1401 | 20.2 | −44.4 | 15.9 | −35.06 |

The −40 dBc stretch sideband is missed at the slow, cold crossing, where
the ring runs in band 7 with no band decoder path to cancel part of the
regulator's (`doc/ring.md`, section 4.4); it is on the open list.

### 4.4 The loop and the model

The whole transistor loop at N = 18 (bench `loop`, schematic) picks its band
by open-loop probes at both window taps, presets VCTRL near its lock value
and starts the reference 1 ns ahead of the divider's first edge. The model,
fed by block decks at the loop's band and lock voltage and started from the
same measured errors, predicts the lock transient; model_error_pct is the
larger of the settling-time and overshoot gaps (`doc/model.md`, section 12).
The figures are given below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, lock VCTRL | 5, 1.152 V | 6, 1.201 V | 4, 1.095 V |
| initial phase error, frequency error | 998.8 ps, 0.080% | 999.1 ps, 0.012% | 998.8 ps, 0.005% |
| lock time, phase error within 100 ps | 0.64 µs | 1.10 µs | 0.32 µs |
| phase error, mean of the last 16 cycles | +21.1 ps | −41.5 ps | +44.6 ps |
| settling to 100 ps, transistors and model | 0.622 and 0.654 µs | 1.090 and 1.170 µs | 0.309 and 0.351 µs |
| overshoot, transistors and model | 230.7 and 225.0 ps | 239.5 and 239.3 ps | 125.7 and 132.8 ps |
| model_error_pct | 5.1 | 7.3 | 13.6 |
| power at 900 MHz | 3.82 mW | 3.41 mW | 4.33 mW |

`doc/plots/loop_lock.png` shows the lock transient at tt, transistors
against the model. `doc/plots/model_tuning.png` shows the tuning curves of
the eight bands at the three corners and `doc/plots/model_phase_noise.png`
the closed-loop phase noise by source at tt, both drawn from the model
bench's runs of the CI run named above.

### 4.5 Supply sideband by path

The sideband of a 50 mVpp, 20 MHz supply tone at tt was measured by path on
scratch copies of the sideband bench, each path's group alone on the tone
(`doc/ring.md`, section 4.2). The paths for release 0.1, after the first
mends (filter switch wells, ring foot) and after every mend are given below
in dBc, net of the no-tone floor.

| Path | Release 0.1 (ef2ae43) | First mends (9167bed) | All mends (04e3723) |
|---|---|---|---|
| whole bench | −30.5 | −33.9 | −43.4 |
| the four blocks on VCTRL together | −32.5 | −34.9 | −62.2 |
| loop_filter, ladder_dac, window_comparator, charge_pump | −44.4, −40.9, −44.9, −49.7 | −83.0, −40.8, −44.9, −49.7 | −80.5, −70.5, −69.7, −72.7 |
| regulator's own supply (VREG alone) | −42.2 | −42.2 | −41.7 |
| ring foot | −48.4 | −98.5 | −91.7 |
| band decoder | −49.8 | −49.8 | −49.9 |
| output_buffer | −50.4 | −50.4 | −52.6 |
| bias | −54.3 | −54.2 | −62.4 |

The regulator's own supply path is now the largest, and its input pairs'
gate-drain capacitance puts part of the tone on VCTRL. The output buffer was
redrawn after these path runs (commit d00f89a), and the bench then reads
−45.2 dBc at tt.

### 4.6 Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run`
applies to a copy. Their outcome is given below.

| Fault | Row | Outcome |
|---|---|---|
| regulator_decap_vdd, decoupling MOS with source and drain on VDD | supply_rejection | caught: psr_db −22.9 and −18.4 dB at tt and ss_hot (−26.5 at ff_cold) against ≤ −25 |
| pump_ratio_bits_swapped, weights of ratio[3] and ratio[4] exchanged | bandwidth_low | caught: least bandwidth 0.76, 0.67 and 0.83 MHz against ≥ 1.0 |
| band_search_wrong_way, band search steps the wrong way | logic_bench | caught: 80 failures in 20 cases |
| ring_pmos_body_vdd, ring PMOS bodies on VDD | sideband | listed miss: −31.6, −34.4 and −34.3 dBc at tt, ss_hot and ff_cold, under the −30 dBc row, since the body path is nearly opposite to the others |

### 4.7 CPU time

The CPU time of each bench in the CI run is given below in seconds
(`cpu_s`, the processes of one corner), on a machine where up to eight ran
at once.

| Bench | tt | ss_hot | ff_cold | Runs, total |
|---|---|---|---|---|
| oscillator | 140 | 136 | 141 | 3, 417 |
| regulator | 96 | 83 | 137 | 3, 317 |
| sideband | 114 | 107 | 132 | 3, 353 |
| divider | 100 | 98 | 124 | 3, 322 |
| divider_low, 1.71 V at −40 and 125 °C | 92, 115 | 96, 92 | 98, 103 | 6, 596 |
| spur, and 9 of its 10 mismatch samples at tt (the tenth failed) | 151 | 112 | 180 | 12, 2211 |
| model | 226 | 206 | 270 | 3, 702 |
| loop, transistor loop and block decks | 1697 | 1696 | 1826 | 3, 5219 |
| logic | 17 | | | 1, 17 |

The rows' runs took 169 CPU minutes, of which the loop bench took 87 (its
1.8 µs transistor run 71), and the planted faults, the tests and the
builds take the rest. The whole of `.ci/run` took 50.6 minutes of wall time on
8 cores and 203 CPU minutes in all (`/usr/bin/time`), above the 150 minutes that the
project aims at; this stands on the open list. The spur bench's runs took
150 to 280 s under that load, against 105 s on a quiet machine.

## 5. Open items and known limits

Everything not met or not built is listed in `signoff/pending`, which CI
prints. The main items are below.

- The layout of the vco with LVS and an extracted loop run (release 0.3),
  the stock OpenROAD flow of pll_control, the transistor wake run with
  pll_control in d_cosim and the standby current of the whole macro
  (release 1.0) are not built, so relock_transistors, the flow rows and the
  standby row are open.
- The −40 dBc stretch sideband is met at the three corners and at the fast,
  hot crossing, but missed at ss, 1.71 V, −40 °C (−35.9 dBc). The
  regulator's own supply path (−39.5 dBc there on the path decks) is the
  mend that remains; a cascode on its input pairs, whose gate-drain
  capacitance puts the tone on VCTRL, was not tried.
- The planted fault with the ring's PMOS bodies on VDD is a listed miss: the
  body path is nearly opposite to the others, so the sideband stays under
  the −30 dBc row (−31.7 dBc at tt).
- The model's sideband against tone frequency leaves out the band decoder's
  path, so its worst tone (about −23 dBc near 1.3 MHz) is pessimistic.
- The ring's tuning exponent S is 1.7 to 2.5, not the planned 0.94 to 1.4,
  so K_vco at 900 MHz is about 1.6 GHz/V against the planned 0.68 to
  1.1 GHz/V. The pump's unit current was halved from the model to keep the
  bandwidth in 1.0 to 3.5 MHz with 59° or more of margin (`doc/model.md`,
  section 10).
- The jitter allocation is not kept source by source: the filter resistor
  (4.7 ps) and the pump (2.0 ps) exceed their 3.0 and 1.0 ps at tt, while
  the total, 5.9 ps, holds the 12 ps row.
- The model's agreement with the transistor loop at ff_cold (14%) rests on
  the pump's zero-skew charge, which moves by a tenth of a femtocoulomb with
  the DAC code and the ring's start (`doc/model.md`, section 12); the loop
  was run at N = 18 only.

## 6. Set-up and use

The project needs ngspice, xschem, Tcl, Icarus Verilog, Python 3 with NumPy,
SciPy, Matplotlib and cocotb, the sky130A PDK under `$PDK_ROOT`, and the
sign-off command `signoff`, which is installed on the project's machines and
is not part of this repository. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that
are all on the pending list.

The tests are run by

    make test

which installs the Python packages it needs first. `.ci/run` builds the
netlists, runs the tests and then `signoff run` on each configuration in
`signoff/`. One bench at one corner is run by
`make sim BENCH=regulator CORNER=ss_hot`, the locked loop at tt by
`make loop`, and the model's plots by `make plots` (model bench at the three
corners) and `make loop-plot` (from a loop bench run at tt).

## 7. References

- Hoh-Young Heo and Hang-Geun Jeong, "An Analysis of a VCO Voltage Regulator
  for Reducing the Effect of Power Supply Noise" (in Korean), Eq. (1) to (5):
  the regulator's supply rejection with C_GS and C_X.
- Se-Hoon Park, "A Study on Phase-Noise and Jitter due to the Power Supply
  Noise of the CMOS Ring Oscillator" (in Korean), Eq. (2) and (7): supply
  ripple as narrowband phase modulation.
- E. Alon et al., "Replica compensated linear regulators for supply-regulated
  phase-locked loops", IEEE J. Solid-State Circuits, vol. 41, Feb. 2006.
