# didfabricpll

didfabricpll is an integer-N, supply-regulated ring PLL on SKY130 that clocks
the on-chip network fabric of a switch ASIC at 500 to 900 MHz from a 50 MHz
reference (N = 10 to 18). It runs from a 1.8 V ±5% rail shared with switching
logic, from −40 to 125 °C. The ring oscillator runs from a regulated node
VREG, and a replica-compensated linear regulator keeps the supply ripple out of
it: a 1/8 replica of the pass device drives a replica load with a small
capacitance, and its fast loop cancels the ripple that the main loop, slowed
by the 83 pF decoupling of VREG, misses.

This is release 0.1: the whole loop with every analog block as first-cut
transistors, locking at the typical corner. The control logic, the
phase-domain model and the layout are later releases.

## 1. Block diagram

```
 ref ─► pfd ─up/down─► charge_pump ──► loop_filter ──VCTRL──► vco ──osc──► output_buffer ─► clk_out (200 fF)
         ▲             I = N·Iu          R(N), C1, C2           │  regulator + replica          │
         │                                                      │  3-stage ring + band bank     │
         └──────────── feedback ◄── divider (÷N, TSPC) ◄────────┼──────────── clk_div ◄─────────┘
 bias ─► unit currents to pump, regulator, comparators, ladder  └─ vreg
 ladder_dac ─► v_dac, v_high, precharge of VCTRL
 window_comparator: VCTRL > v_high, VCTRL > v_dac
```

## 2. Blocks

Each leaf is one xschem schematic in `xschem/`, with the reason for each size
written beside the device. The level above them, `spice/didfabricpll.spice`,
is hand-written SPICE. The leaves are listed below.

| Cell | Contents | Ports |
|---|---|---|
| pfd | tri-state PFD of kit flip-flops, reset delay by kit delay cells, registered lock-window flag | ref feedback up up_b down down_b in_window vdd vss |
| charge_pump | current-steering pump, I = ratio·Iu in a 5-bit binary array, dummy branch held at VCTRL by an amplifier | up up_b down down_b ratio0…ratio4 bias enable vctrl vdd vss |
| loop_filter | series R and C1 with shunt C2 = C1/20 in four settings, R bypass for precharge | vctrl r_select0 r_select1 precharge vdd vss |
| vco | regulator (sub-schematic `regulator`) and 3-stage ring with 3-bit band bank (sub-schematic `ring`) | vctrl band0 band1 band2 enable bias osc osc_b vreg vdd vss |
| output_buffer | differential VREG-to-VDD level shift, fabric driver and divider branch | osc osc_b vreg enable clk_out clk_div vdd vss |
| divider | TSPC 2/3 cells (sub-schematic `divider_cell`), N = 10 to 18, retimed output | clk_div ratio0…ratio4 reset_b feedback vdd vss |
| bias | Vgs/R unit current with start-up, R of the filter's poly | enable i_pump i_regulator i_comparator i_buffer vdd vss |
| ladder_dac | 16-tap ladder from 0.47 to 0.77 VDD behind an RC low-pass, 16:1 mux, precharge buffer | dac0…dac3 enable precharge bias v_high v_dac vctrl vdd vss |
| window_comparator | two strobed comparators, VCTRL against v_high and v_dac | vctrl v_high v_dac strobe enable bias above_high above_dac vdd vss |

The codes and controls (ratio, band, r_select, dac, enable, precharge,
strobe, reset_b) are ports of `didfabricpll` in this release and are preset
by the testbenches. The ring and the regulator are described in
`doc/ring.md` and `doc/regulator.md`.

## 3. Results

All figures below are from the schematics with junction areas from the kit's
symbols and estimated wire loads. Unless a table says otherwise they were made
by the CI run of `signoff run` on commit d79e925 (SIGNOFF OPEN, every failure
on the open list); the commits after it change documents and the open list
only. The corners are tt (1.80 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high R
and C) and ff_cold (ff, 1.89 V, −40 °C, low R and C).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| range_low (MHz) | ≤ 500 | 264.3 | 177.9 | 410.1 | oscillator |
| range_high (MHz) | ≥ 900 | 1553 | 1103 | 2168 | oscillator |
| band_overlap (%) | ≥ 3 | 28.6 | 24.7 | 29.95 | oscillator |
| supply_rejection (dB) | ≤ −25 | −38.7 | −37.9 | −39.1 | regulator |
| supply_equation (dB) | ≤ 3 | 0.35 | 0.24 | 0.38 | regulator |
| sideband (dBc) | ≤ −30 | −36.2 | −35.0 | −35.6 | sideband |
| sideband_stretch (dBc) | ≤ −40 | −36.2 (missed) | −35.0 (missed) | −35.6 (missed) | sideband |
| divider_ratios (miscounts) | 0 | 0 | 0 | 0 | divider |
| reference_spur (dBc) | ≤ −33 | −64.8 | −66.9 | −64.6 | spur |
| reference_spur_mismatch (dBc), worst of 10 seeds | ≤ −33 | −42.3 | | | spur |
| lock_typical | 1 | 1 | | | loop |
| lock_corners | 1 | 1 | 1 | no value | loop |
| power (mW) | ≤ 14 | 3.94 | | | loop |

The design review's figures from the same runs are given below.

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| VCTRL→VREG pole (MHz) | 71.0 | 53.7 | 93.3 | regulator |
| its phase lag at 2.5 MHz (°) | 3.0 | 3.9 | 2.3 | regulator |
| supply rejection at 20 MHz, .ac (dB) | −44.1 | −41.9 | −46.3 | regulator |
| VREG ripple of a 20 MHz tone, ring running (dB) | −44.3 | −42.0 | −46.5 | regulator |
| buffer delay sensitivity (ps/V) | 43.0 | 29.3 | 40.7 | sideband |
| least of the 7 band overlaps (%) | 28.6 | 24.7 | 29.95 | oscillator |

The oscillator bench was also run at the two crossings of the ranges, by
`signoff sim` with the corner's temperature moved (`--at temp=...`), on
commit d766b43, whose circuits are those of the CI run. Both meet the
oscillator rows, as given below.

| Crossing | low_mhz | high_mhz | overlap_pct |
|---|---|---|---|
| ss, 1.71 V, −40 °C, high R and C | 155.5 | 1351 | 44.8 |
| ff, 1.89 V, 125 °C, low R and C | 374.0 | 1617 | 17.4 |

The whole transistor loop at N = 18 (bench `loop`, schematic) locked from a
1 ns phase error at tt and at ss_hot, as given below. The bench picks the
band by short open-loop probes at both window taps, presets VCTRL near its
lock value, and starts the reference 1 ns ahead of the divider's first edge.
At ff_cold the operating point of the whole loop failed gmin and source
stepping, and the transient operating point had not finished when the
bench's 45-minute limit ended the run, so that corner has no value.

| Figure | tt | ss_hot |
|---|---|---|
| locked | 1 | 1 |
| band, VCTRL at lock | 5, 1.152 V | 6, 1.200 V |
| lock time, phase error within 100 ps | 0.24 µs | 0.54 µs |
| phase error, mean of the last 16 cycles | +23.4 ps | −17.5 ps |
| clk_out | 899.97 MHz | 899.95 MHz |
| power at 900 MHz (limit 14 mW at tt) | 3.94 mW | 3.50 mW |
| CPU time | 972 s | 929 s |

The CPU time of each block bench is given below in seconds (`cpu_s`, the
ngspice processes of one corner).

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| oscillator | 118 | 117 | 119 |
| regulator | 36 | 33 | 36 |
| sideband | 107 | 103 | 115 |
| divider | 104 | 102 | 115 |
| spur | 110 | 105 | 118 |
| loop | 972 | 929 | stopped at 45 minutes |

Each mismatch sample of the spur bench took 100 to 126 s. The whole CI run
took about 55 minutes on 8 cores, with the loop at ff_cold as its critical
path.

## 4. Open items and known limits

Everything not met or not built is listed in `signoff/pending`, which CI
prints. The main items are below.

- The control logic (pll_control), the phase-domain model, the layout and
  the stock flow are not built, so the bandwidth, phase margin, relock,
  jitter, model agreement, logic and flow rows are open.
- The whole loop locks at tt and ss_hot, but its operating point does not
  converge at ff_cold, so lock_corners is open.
- The ring's tuning exponent S is 1.7 to 2.5, not the planned 0.94 to 1.4,
  so K_vco at 900 MHz is about 1.6 GHz/V against the planned 0.68 to
  1.1 GHz/V. The loop's crossover is therefore higher than planned. The
  model of release 0.2 must size the pump current from the measured gain.
- At tt the ring runs 15 to 22% slower at 125 °C and 1.71 V than at
  −40 °C and 1.89 V at the same VREG (bench `oscillator` with the corner's
  temperature and supply moved, schematic). A band captured above about
  tap 10 at the cold, high-supply extreme can't hold lock at the other, so
  the band search of release 0.2 must accept a band only at or below tap 9
  (`doc/pll_control.rst`).
- The sideband stretch goal of −40 dBc is missed at every corner.
- The planted fault with the ring's PMOS bodies on VDD is not caught by the
  sideband row. With it the sideband is −35.8, −41.6 and −39.4 dBc at tt,
  ss_hot and ff_cold, so the body path partly cancels the VREG path rather
  than adding to it.

## 5. Set-up and use

The project needs ngspice, xschem, Tcl, Python 3 with NumPy and SciPy, the
sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which is
installed on the project's machines and is not part of this repository. Only
a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that
ends SIGNOFF OPEN has failures that are all on the pending list.

On a fresh machine, the locked loop at tt is run by

    make loop

and the tests by

    make test

Both install the Python packages they need first. `.ci/run` runs the tests
and then `signoff run` on each configuration in `signoff/`. One bench at one
corner is run by `make sim BENCH=regulator CORNER=ss_hot`.

## 6. References

- Hoh-Young Heo and Hang-Geun Jeong, "An Analysis of a VCO Voltage Regulator
  for Reducing the Effect of Power Supply Noise" (in Korean), Eq. (1) to (5):
  the regulator's supply rejection with C_GS and C_X.
- Se-Hoon Park, "A Study on Phase-Noise and Jitter due to the Power Supply
  Noise of the CMOS Ring Oscillator" (in Korean), Eq. (2) and (7): supply
  ripple as narrowband phase modulation.
- E. Alon et al., "Replica compensated linear regulators for supply-regulated
  phase-locked loops", IEEE J. Solid-State Circuits, vol. 41, Feb. 2006.
