# didfabricpll

didfabricpll is an integer-N, supply-regulated ring PLL on SKY130 that clocks
the on-chip network fabric of a switch ASIC at 500 to 900 MHz from a 50 MHz
reference (N = 10 to 18). It runs from a 1.8 V ±5% rail shared with switching
logic, from −40 to 125 °C. The ring oscillator runs from a regulated node
VREG, and a replica-compensated linear regulator keeps the supply ripple out of
it: a 1/8 replica of the pass device drives a replica load with a small
capacitance, and its fast loop cancels the ripple that the main loop, slowed
by the 83 pF decoupling of VREG, misses.

This is release 0.3: the regulator, its replica, the decoupling MOS, the ring
and the band bank are drawn as one cell, `vco`, by a Tcl script for Magic
(`layout/vco.tcl`), which passes the kit's DRC and netgen's LVS, and every
bench, the whole transistor loop included, simulates its capacitance
extraction. Release 0.2 brought the whole transistor loop locking at every
corner, the control logic pll_control in SystemVerilog with its reset test
and self-checking bench, and a phase-domain model fed by block benches at
each corner, which gives bandwidth, phase margin, relock and jitter and is
compared with the transistor loop's lock transient. The stock digital flow
of pll_control, the transistor wake run and the datasheet are release 1.0's.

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
| vco | regulator (sub-schematic `regulator`) and 3-stage ring with 3-bit band bank (sub-schematic `ring`); drawn in Magic by `layout/vco.tcl` | vctrl band0 band1 band2 enable bias osc osc_b vreg vdd vss |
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
`doc/pll_control.rst`, and the vco's layout in `doc/layout.md`.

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

The vco's figures come from its extraction (Magic, capacitance only, of the
layout that `layout/vco.tcl` draws), every other cell's from its schematic
with junction areas from the kit's symbols and estimated wire loads, and the
model's from the phase-domain model fed by block benches on the same
netlists at the same corner, as the last column of each table says. Unless a
table says otherwise they were made by CI's `signoff run` on commit
209d593, which ended SIGNOFF FAIL for `didfabricpll.toml` on one row, model_agreement at ff_cold (21.7% against 20%; Section 5), with every other item met or on the open list, and SIGNOFF PASS for `vco.toml`. The corners are tt (1.80 V, 27 °C),
ss_hot (ss, 1.71 V, 125 °C, high R and C) and ff_cold (ff, 1.89 V, −40 °C,
low R and C).

### 4.1 Specification rows

The rows of the specification and their figures at each corner are given
below.

| Row | Limit | tt | ss_hot | ff_cold | Bench | From |
|---|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 279.9 | 179.5 | 456.2 | oscillator | extracted vco |
| range_high (MHz) | ≥ 900 | 1673.5 | 1156.5 | 2420.4 | oscillator | extracted vco |
| band_overlap (%) | ≥ 3 | 34.5 | 33.0 | 32.7 | oscillator | extracted vco |
| supply_rejection (dB), worse tap | ≤ −25 | −33.35 | −33.09 | −33.08 | regulator | extracted vco |
| supply_equation (dB) | ≤ 3 | 1.82 | 2.12 | 1.44 | regulator | closed form against extracted vco |
| sideband (dBc) | ≤ −30 | −39.4 | −36.6 | −39.7 | sideband | extracted vco |
| sideband_stretch (dBc), stretch goal | ≤ −40 | −39.4 | −36.6 | −39.7 | sideband | extracted vco |
| divider_ratios (miscounts) | 0 | 0 | 0 | 0 | divider | schematic |
| reference_spur (dBc), worst N | ≤ −33 | −70.4 | −68.9 | −70.2 | spur | extracted vco |
| reference_spur_mismatch (dBc), worst of 10 samples | ≤ −33 | −66.2 | | | spur | extracted vco |
| bandwidth_low (MHz) | ≥ 1.0 | 1.35 | 1.30 | 1.38 | model | model |
| bandwidth_high (MHz) | ≤ 3.5 | 2.21 | 1.87 | 2.29 | model | model |
| phase_margin (°) | ≥ 50 | 59.1 | 57.6 | 60.2 | model | model |
| relock (µs) | ≤ 5 | 1.38 | 1.68 | 1.16 | model | model |
| jitter (ps rms), estimate | ≤ 12 at tt | 6.37 | 8.16 | 4.37 | model | model |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | loop | extracted vco |
| model_agreement (%) | ≤ 20 | 8.0 | 7.1 | 21.7, missed | loop | model against extracted vco |
| power (mW) | ≤ 14 at tt | 3.87 | | | loop | extracted vco |
| logic_bench (failures), logic_cases | 0, ≥ 6 | 0 failures in 20 cases | | | logic | RTL |
| logic_reset (unknown outputs) | 0 | 0 | | | reset | RTL |
| supply_rejection of the vco alone (dB), `signoff/vco.toml` | ≤ −25 | −34.51 | −34.89 | −31.70 | regulator | extracted vco |

The project's own rows are given below, from the same run. The first two
take the bands at tap 9, the highest at which pll_control accepts a band;
the rest run at 1.71 V and both ends of the temperature range at every
corner (bench `divider_low`, VCTRL precharged to the lowest DAC tap, ring in
band 7).

| Row | Limit | tt | ss_hot | ff_cold | Bench | From |
|---|---|---|---|---|---|---|
| range_high_accept (MHz) | ≥ 900 | 1412.5 | 973.8 | 2063.4 | oscillator | extracted vco |
| band_overlap_accept (%) | ≥ 3 | 12.6 | 11.2 | 11.5 | oscillator | extracted vco |
| divider_low_vreg, clk_out_low_vreg (miscounts, missed edges) | 0 | 0 | 0 | 0 | divider_low | extracted vco |
| clk_out_duty_low_vreg (%) | 40 to 60 | 52.3, 47.7 | 53.7, 47.8 | 50.5, 47.8 | divider_low | extracted vco |

The jitter is an estimate from simulated sensitivities (the ring's impulse
sensitivity function from charge kicks on the extracted ring, the
regulator's `.ac`) and device noise (`.noise` at the cycle's bias points, on
the schematic of the ring and the regulator, since device noise is per
device), integrated from 10 kHz to 25 MHz at 900 MHz; its reference path is
an assumed 100 fs an edge. The row judges it at tt only.

### 4.2 Design review figures

The figures that the design review asks for, from the same runs, are given
below. The regulator's are the worse of the two window taps (5 and 12).

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| VCTRL→VREG pole (MHz), lower tap | 66.1 | 47.5 | 90.0 | regulator |
| supply rejection at 20 MHz, .ac (dB), worse tap | −37.0 | −37.5 | −36.7 | regulator |
| frozen against running ring at 20 MHz (dB), worse tap | 0.09 | 0.17 | 0.21 | regulator |
| buffer delay sensitivity (ps/V) | 3.4 | 15.6 | 5.0 | sideband |
| model sideband at 20 MHz (dBc) | −38.6 | −40.7 | −39.9 | model |
| model's worst tone, 1 to 100 MHz (dBc at MHz) | −23.2 at 1.86 | −22.3 at 1.06 | −24.8 at 1.32 | model |

The model puts the worst supply tone at 1.1 to 1.9 MHz, near the loop's
bandwidth, where the loop's error transfer peaks and the ring's phase
modulation index is large; a 50 mVpp tone there gives about −23 dBc against
the −39 dBc of the 20 MHz tone that the row names. The model leaves out the
band decoder's direct VDD path, which is opposite in sign to the VREG path,
and the transistor path decks at tt read 5 to 7 dB below the model's
open-loop figure under 5 MHz (`doc/ring.md`, section 4.6), so this figure is
pessimistic; it is on the open list. No closed-loop transistor run with a
tone near the loop's bandwidth was made.

### 4.3 Crossings

The crossings of the ranges were not run again on the drawn vco. The
figures below are release 0.2's, from the schematic with its estimated wire
loads and the ring's earlier sizes, run by `signoff sim` with the corner's
supply and temperature moved: the oscillator figures from commit 07c8f2c,
the sideband and buffer figures from commit d00f89a's circuits, and the
regulator's from commit 04e3723's, before the output buffer's mend.

| Crossing | low_mhz | high_mhz | overlap_pct | Sideband (dBc) | Buffer (ps/V) | psr_db (dB) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C | 155.6 | 1350 | 45.0 | −35.9 | 37.9 | −38.55 |
| ff, 1.71 V, 125 °C | 314.2 | 1401 | 20.2 | −44.4 | 15.9 | −35.06 |

The −40 dBc stretch sideband is missed at the slow, cold crossing, where
the ring runs in band 7 with no band decoder path to cancel part of the
regulator's (`doc/ring.md`, section 4.4); it is on the open list.

### 4.4 The loop and the model

The whole transistor loop at N = 18 (bench `loop`, extracted vco) picks its band
by open-loop probes at both window taps, presets VCTRL near its lock value
and starts the reference 1 ns ahead of the divider's first edge. The model,
fed by block decks at the loop's band and lock voltage and started from the
same measured errors, predicts the lock transient; model_error_pct is the
larger of the settling-time and overshoot gaps (`doc/model.md`, section 12).
The closed run is looked at every 0.2 µs from 0.6 µs and stopped once the
last 24 reference cycles lie within 80 ps, or else runs to 1.8 µs. The
figures are given below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, lock VCTRL | 5, 1.118 V | 6, 1.171 V | 3, 1.134 V |
| initial phase error, frequency error | 998.8 ps, 0.082% | 999.7 ps, 0.066% | 1000.0 ps, 0.040% |
| lock time, phase error within 100 ps | 0.46 µs | 0.78 µs | 0.28 µs |
| phase error, mean of the last 16 cycles | −3.9 ps | −33.1 ps | +25.7 ps |
| settling to 100 ps, transistors and model | 0.457 and 0.494 µs | 0.771 and 0.813 µs | 0.266 and 0.324 µs |
| overshoot, transistors and model | 170.0 and 165.7 ps | 167.4 and 155.6 ps | 104.8 and 114.6 ps |
| model_error_pct | 8.0 | 7.1 | 21.7 |
| closed run stopped at | 1.2 µs | 1.6 µs | 1.0 µs |
| power at 900 MHz | 3.87 mW | 3.45 mW | 4.92 mW |

`doc/plots/loop_lock.png` shows the lock transient at tt, transistors
against the model. `doc/plots/model_tuning.png` shows the tuning curves of
the eight bands at the three corners and `doc/plots/model_phase_noise.png`
the closed-loop phase noise by source at tt, both drawn from the model
bench's runs of the CI run named above.

### 4.5 Supply sideband by path

The paths were measured in release 0.2, on the schematic with its estimated
wire loads, and were not run again on the drawn vco. The sideband of a
50 mVpp, 20 MHz supply tone at tt was measured by path on scratch copies of
the sideband bench, each path's group alone on the tone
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
redrawn after these path runs (commit d00f89a), and the bench then read
−45.2 dBc at tt on the schematic; on the drawn vco it reads −39.4 dBc
(Section 4.1).

### 4.6 Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run`
applies to a copy. With the vco drawn, a fault in it must change its drawing
as well as its schematic, since the benches simulate the extraction and a
schematic that no longer matches the drawing loses the extraction's net
names. Their outcome is given below (same run).

| Fault | Row | Outcome |
|---|---|---|
| vco_vreg_via_missing, the three via2 between the VREG strap and the ring's bus left out (`signoff/vco.toml`) | lvs | caught: lvs fails on the vco with the ring's VREG apart from the port |
| regulator_decap_open, the decoupling MOS's gates on VSS, in the schematic and the drawing | supply_rejection | listed miss: psr_db −28.48 dB at tt and −25.41 dB at ss_hot, under the −25 dB row |
| pump_ratio_bits_swapped, weights of ratio[3] and ratio[4] exchanged | bandwidth_low | caught: least bandwidth 0.74 and 0.77 MHz at tt and ss_hot against ≥ 1.0 |
| band_search_wrong_way, band search steps the wrong way | logic_bench | caught: 80 failures in 20 cases |
| ring_pmos_body_vdd, ring PMOS bodies on VDD in the schematic only | sideband | listed miss: −39.4 dBc at tt and −40.2 dBc at ff_cold, the unfaulted figures, since the drawn ring is unchanged |

### 4.7 CPU time

The CPU time of each bench in the CI run is given below in seconds
(`cpu_s`, the processes of one corner), on a machine where up to eight ran
at once.

| Bench | tt | ss_hot | ff_cold | Runs, total |
|---|---|---|---|---|
| oscillator | 501 | 494 | 523 | 3, 1518 |
| regulator | 239 | 226 | 290 | 3, 755 |
| sideband | 232 | 209 | 273 | 3, 714 |
| divider | 122 | 116 | 130 | 3, 369 |
| divider_low, 1.71 V at −40 and 125 °C | 195, 171 | 169, 200 | 247, 237 | 6, 1220 |
| spur, and its 10 mismatch samples at tt | 276 | 219 | 364 | 13, 4584 |
| model | 435 | 356 | 558 | 3, 1348 |
| loop, transistor loop and block decks | 2044 | 2496 | 2123 | 3, 6663 |
| logic | 17 | | | 1, 17 |

The rows' runs took 286 CPU minutes, of which the loop bench took 111, while six oscillator runs of `make band-ratio` ran beside CI; under that load a run's CPU time came out up to twice that of a quiet machine (the loop's 1.4 µs closed run took 942 s alone and 1532 s beside three others). The whole of `.ci/run` took 80.0 minutes of wall time on 8 cores and 344 CPU minutes in all (`/usr/bin/time`), above the 150 minutes that the project aims at; this stands on the open list, and a 2-core machine was not tried.

### 4.8 Layout

`signoff run signoff/vco.toml` judges the drawn vco: drc, lvs and pex pass, the vco alone holds its supply rejection at every corner and the planted layout fault fails lvs, so that configuration ends SIGNOFF PASS. The vco
is 29,133 µm² and carries 1,426 fF of extracted wiring. Its floorplan,
checks and wiring are described in `doc/layout.md`, and
`doc/plots/vco_layout.png` shows it. The extracted ring ran at about 0.85 of
its schematic with the estimated wire loads in the fastest band, so its NMOS
went to the minimum length and the bank was re-centred. Against the bare
schematic, which has no wire loads now, the re-centred ring runs at 0.71 to
0.96 of its frequency at tt, the fastest band lowest; the ratio of every
band at both window taps and every corner is in `doc/band_ratio.md`.

## 5. Open items and known limits

Everything not met or not built is listed in `signoff/pending`, which CI
prints. The main items are below.

- model_agreement is missed at ff_cold: the model settles to 100 ps in
  0.324 µs against the transistors' 0.266 µs (21.7%, limit 20%), since the
  ring and bank were re-centred for the extraction; it was 14.9% on the
  extracted vco before the re-centre. CI's run of 209d593 ends SIGNOFF FAIL
  on this row alone, and it is not mended yet
  (`doc/failures/model-loop-agreement-extracted-ff-cold.md`).
- The stock OpenROAD flow of pll_control, the transistor wake run with
  pll_control in d_cosim, the standby current of the whole macro and the
  datasheet (release 1.0) are not built, so relock_transistors, the flow
  rows and the standby row are open.
- On the drawn vco the −40 dBc stretch sideband is missed at every corner
  (−39.4, −36.6, −39.7 dBc); it was met at the three corners on the schematic of
  release 0.2. The regulator's own supply path is the mend that remains; a
  cascode on its input pairs was not tried, and the sideband paths were not
  measured again on the drawn vco.
- Both circuit faults are listed misses on the drawn vco: the ring PMOS body
  fault patches only the schematic (the drawn ring keeps one n-well on VREG
  for all its PMOS), and without its decap the regulator still holds the
  −25 dB row (−28.48 dB at tt and −25.41 dB at ss_hot), so the decap fault of release 0.2, with
  source and drain on VDD, would need the decap's rails redrawn in its
  patch.
- The crossings at 1.71 V with −40 °C and 125 °C were not run again on the
  drawn vco, except by the divider_low rows.
- The model's sideband against tone frequency leaves out the band decoder's
  path, so its worst tone (about −23 dBc at 1.1 to 1.9 MHz) is pessimistic.
- The ring's tuning exponent S is 1.7 to 2.5, not the planned 0.94 to 1.4,
  so K_vco at 900 MHz is about 1.6 GHz/V against the planned 0.68 to
  1.1 GHz/V. The pump's unit current was halved from the model to keep the
  bandwidth in 1.0 to 3.5 MHz with 59° or more of margin (`doc/model.md`,
  section 10).
- The jitter allocation is not kept source by source (at tt the filter resistor 5.1 ps, the regulator 2.9, the pump 2.1 and the ring 1.2, against 3.0, 2.0, 1.0 and 3.7 allocated),
  while the total, 6.37 ps at tt, holds the 12 ps row. The ring's NMOS
  at the minimum length trades flicker noise for speed.
- The model's agreement with the transistor loop (8.0, 7.1, 21.7%) rests on
  the pump's zero-skew charge, which moves by a tenth of a femtocoulomb with
  the DAC code and the ring's start (`doc/model.md`, section 12); the loop
  was run at N = 18 only.

## 6. Set-up and use

The project needs ngspice, xschem, Magic, netgen, KLayout (with its Python
module, for the layout plot), Tcl, Icarus Verilog, Python 3 with NumPy,
SciPy, Matplotlib and cocotb, the sky130A PDK under `$PDK_ROOT`, and the
sign-off command `signoff`, which is installed on the project's machines and
is not part of this repository. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that
are all on the pending list.

The tests are run by

    make test

which installs the Python packages it needs first. `.ci/run` builds the
netlists and the vco's GDS (`make layout`), runs the tests and then
`signoff run` on each configuration in `signoff/`: `didfabricpll.toml` for
the whole PLL and `vco.toml` for the drawn vco. One bench at one corner is run by
`make sim BENCH=regulator CORNER=ss_hot`, the locked loop at tt by
`make loop`, and the model's plots by `make plots` (model bench at the three
corners) and `make loop-plot` (from a loop bench run at tt). `make
layout-plot` draws the vco's layout plot and `make band-ratio` writes the
extracted against schematic table of `doc/band_ratio.md` (six oscillator
runs).

## 7. References

- Hoh-Young Heo and Hang-Geun Jeong, "An Analysis of a VCO Voltage Regulator
  for Reducing the Effect of Power Supply Noise" (in Korean), Eq. (1) to (5):
  the regulator's supply rejection with C_GS and C_X.
- Se-Hoon Park, "A Study on Phase-Noise and Jitter due to the Power Supply
  Noise of the CMOS Ring Oscillator" (in Korean), Eq. (2) and (7): supply
  ripple as narrowband phase modulation.
- E. Alon et al., "Replica compensated linear regulators for supply-regulated
  phase-locked loops", IEEE J. Solid-State Circuits, vol. 41, Feb. 2006.
