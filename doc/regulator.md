# Regulator

## 1. Design

The regulator makes VREG follow VCTRL and keeps supply ripple off the ring. A
PMOS pass device (M7) drives VREG, which carries the ring, the output buffer's
VREG-side stage and 83 pF of NMOS decoupling (M10, 50 fingers of L = 4 um).
A one-eighth copy of the pass device (M8) drives the replica node,
whose load is an LVT diode (M9) drawing one eighth of the ring and buffer
current at the same voltage. The replica node has about 14 fF (C_rep), so
the replica loop stays fast where C_decap has already slowed the main loop.

The error amplifier is a single stage with two NMOS input pairs into one PMOS
mirror. The main pair (M1, M2) compares VREG with VCTRL and the replica pair
(M3, M4) compares the replica node with VCTRL, so the output X is driven by
(1 - k)(VREG - VCTRL) + k(V_replica - VCTRL). The weight k is the replica
pair's share of the input transconductance, 0.076 to 0.096 over the corners,
the crossings and both window taps. The mirror refers X to VDD, and the pass
gates' own C_GS goes to VDD, so the gate follows supply ripple. C_GS at X is
0.57 to 0.97 pF, while the gate's capacitance to ground C_X stays at 16 to
19 fF.

With a fast replica loop the control response has a pole at
1/(2 pi k r_vco C_decap), which k keeps at 45 MHz or above, with at most
4.6° of lag at 2.5 MHz, against the 30 MHz that the PLL's phase margin
allows. The bias input sinks 10 uA into a diode (M11) that sets both tails,
which take 350 uA together. The diode and the 35 tail units are devices of
4/2 um, four times the gate area of a 2/1 um unit at the same W/L, so the
bias node carries 1.6 to 1.8 pF against the diode's 70 to 130 uS. Its
corner of 6.5 to 12 MHz filters the ripple that the bias cell passes from
its own supply (regulator bench, commit 04e3723). With enable low the tails
are cut and M14 pulls the pass gates to VDD.

C_decap stays in strong inversion over the lock window. Its least overdrive
is 0.36 V, at the low window tap at the slow, cold crossing (VCTRL =
0.975 V), where it gives 82.8 pF (section 5). A capacitance sweep of the
device alone at ss and −40 °C gives 97% at that voltage of its value at
1.4 V, and 89% only at 0.7 V. Its size, type and bias are therefore kept.


The figures below are those of release 0.2, on the schematic with its
estimated wire loads, unless a section names another run. In release 0.3 the
regulator is drawn with the ring (`doc/layout.md`) and its benches simulate
the extraction; its figures there are in the README, Section 4, and the
closed form takes the drawn wiring on its nodes from the extraction.
## 2. Devices

The sizes below are those of `xschem/regulator.sch`.

| Device | Role | Type | W/L (um) | Fingers |
|---|---|---|---|---|
| M1, M2 | main input pair | nfet_01v8_lvt | 27 / 0.5 | 3 |
| M3, M4 | replica input pair | nfet_01v8_lvt | 1.2 / 0.6 | 1 |
| M5, M6 | mirror load on VDD | pfet_01v8_lvt | 45 / 0.5 | 5 |
| M7 | pass device | pfet_01v8_lvt | 320 / 0.5 | 32 |
| M8 | replica pass device, 1/8 | pfet_01v8_lvt | 40 / 0.5 | 4 |
| M9 | replica load | nfet_01v8_lvt | 1.25 / 0.5 | 1 |
| M10 | C_decap | nfet_01v8 | 2700 / 4 | 50 |
| M11, M12, M13 | bias diode, tails (27 and 8 units) | nfet_01v8 | 4 / 2 | 1 |
| M14 to M17 | standby pull-up, tail cut-off, enable inverter | 1.8 V | minimum | 1 |

## 3. Supply equation

`model/regulator.py` gives VREG/VDD in closed form. It follows Heo and Jeong,
"An Analysis of a VCO Voltage Regulator for Reducing the Effect of Power
Supply Noise". Eq. (1) and (2) there give the plain regulator with the pass
device's C_GS5 and C_GD5 and the output capacitance C_X, and Eq. (3) to (5)
add the replica loop. Here each output stage of Eq. (3) keeps the parasitics
of Eq. (1), so that

    VREG/VDD = [S (1 + w_rep A_o,rep) - w_rep A_o S_rep - A_o F] / (1 + w A_o + w_rep A_o,rep)

where S and A_o are the main stage's supply and gate gains, S_rep and A_o,rep
the replica stage's, w and w_rep the amplifier's weights A_a(1 - k) and A_a k
with the feedforward through C_GD, and F the gate's own drive from outside the
loop. With the replica pair removed and F reduced to C_X, the expression is
Eq. (1) exactly, and with a replica scaled exactly from the main stage it is
Eq. (4). Both are tests in `tests/test_regulator.py`.

Eq. (1) refers the whole of G1 to VDD, so that X follows the supply exactly
at low frequency. The closed form of Eq. (1) and (3) with the bench's
figures missed the .ac by up to 14 dB below 1 MHz in release 0.1, because the
low-frequency rejection is the pass device's g_o less gm times the gate's
overshoot of VDD, a small difference of large terms. The term that Eq. (1)
lacks is the supply feedthrough of the amplifier's mirror output, the current
that the amplifier drives into X when X is held on VDD. It has two parts.

- g_feed, per volt of VDD. Each pair's tail moves with VDD through the drains'
  gds, and the two halves of a pair, whose drains sit at different voltages,
  differ in gds and in gm (by 3% at ss_hot), so the tail motion leaves a
  current in X.
- g_bias_feed, per volt of ripple on the bias node. The tails turn the bias
  ripple into a common-mode current, and the mirror returns (1 + e) of it to
  X, where e = (gm6 - gm5 - gds5 - gds1 - gds3)/(gm5 + gds5) is the mirror's
  ratio error with the droop of its diode node. It is −6 to −10% at the
  corners and the slow, cold crossing and −12 to −19% at the fast, hot
  crossing. The bias cell's ripple raises the closed form's worst rejection
  below 1 MHz by 1.1 to 4.6 dB at the corners and the slow, cold crossing and
  by 4.3 and 7.5 dB at the two taps of the fast, hot one (closed form with and
  without that term, regulator bench, commit 04e3723).

F is the sum of both currents, the current through C_X and the drive of
VCTRL's ripple, over the admittance at X.
The replica stage keeps its own gm and g_o, because its drain sits up to
90 mV from VREG and its supply term is a near cancellation of the same kind.
Together these reduce the gap to the .ac from 14 dB to 1.3 dB at most
(section 5).

The regulator enters only as the lumped figures that `benches/regulator.sp`
prints from its operating point, as listed below. C_GS5 includes the mirror
output's and the pull-up's drain capacitance to their wells on VDD.

| Figure | Meaning | From the operating point |
|---|---|---|
| gm_amplifier | gm1 of the paper, into X | gm2 + gm4 |
| replica_weight | k | gm4 / (gm2 + gm4) |
| g_amplifier | G1 | gds2 + gds4 + gds6 + gds14 |
| g_feed, g_bias_feed | supply and bias feed at X | pairs, tails and mirror, as above |
| c_x, c_x_control, c_gs | X to ground, to VCTRL, to VDD | junctions, overlaps, wire |
| gm_pass, g_pass, c_gd, c_db | pass device M7 | gm, gds, C_GD, drain to well |
| gm_replica_pass, g_replica_pass, c_replica_gd, c_replica_db | replica pass device M8 | as for M7 |
| replica_ratio | M, printed only | gm7 / gm8 |
| g_replica_load, c_replica | replica load and C_rep | M9 diode, M3 gate, wire |
| c_load | C_L without the ring | C_decap, M1 gate, wire |
| g_bias, c_bias | bias node | M11 diode, tail gates |
| c_control | VCTRL to ground through the input gates | gate-to-body |

The ring's g_vco is 1/r_vco of the running ring, and its capacitance is added
to C_L from the frozen ring's admittance. The blocks around the regulator
enter through their own analyses, never through the regulator's run: the bias
cell alone gives its current into the held bias node per volt of VDD, the
filter with the idle pump and their own bias cell give their current into a
held VCTRL and their admittance there, and the ring alone gives its current
into a held VREG. Two simplifications are made. The coupling of X onto VCTRL
through the input pairs' C_GD takes X to follow VDD, and the pairs' sources
are taken to follow VCTRL, so that only their gate-to-body capacitance loads
it.

## 4. Testbench

The `regulator` bench runs three decks at the two ends of the lock window,
VCTRL at tap 5 and tap 12 of the ladder (0.57 and 0.71 VDD). At each tap the
vco is loaded by the output buffer (200 fF at clk_out), and VCTRL is the loop
filter node with the charge pump enabled and idle as in lock: up and down
inactive, ratio 18, filter setting for N = 16 to 18, every logic input from
VDD or ground through 1 kohm. The bias cell feeds the regulator and the pump.
The loop holds VCTRL's DC level through the phase detector. In the bench a
1 Gohm resistor from a source trimmed for the pump's leakage stands in for
that DC action alone. It is about 190 times the impedance of C1 at 1 kHz, so
it has no effect from 1 kHz up.

`benches/regulator_ring.sp` runs the ring with its buffer alone from ideal
VREG sources. A probe in band 5 picks the band that runs nearest 900 MHz at
each tap, as the loop would hold it in lock. Rings 25 mV either side of the
tap then give the running average current and r_vco, and the frozen rings
give the current, admittance and supply feed that the .ac sees.

`benches/regulator.sp` linearises the vco with the ring frozen at its
metastable point. A Norton make-up on VREG (a resistor and a current source)
gives the operating point the running ring's average current and r_vco. The
deck prints the lumped figures of section 3, runs VDD to VREG from 1 kHz to
100 MHz and VCTRL to VREG up to 1 GHz at both taps, and runs the outside
blocks alone.

`benches/regulator_tones.sp` starts both rings from a ring-node edge, puts
25 mV tones at 20 and 100 MHz on VDD together, and measures the VREG ripple
over a Hann window of 100 ns after 40 ns of settling, which holds whole
periods of both tones.

`measure/regulator.py` prints the figures below, each for tap 5 and tap 12
under its own name (for example `psr_db_tap5`), and the worst of the two
under the bare name.

| Figure | Meaning |
|---|---|
| psr_db | largest VREG/VDD from 1 kHz to 100 MHz (.ac), or a running-ring tone where larger; judged |
| psr_20mhz_db, vctrl_20mhz_db | VREG/VDD and VCTRL/VDD at 20 MHz (.ac) |
| ripple_20mhz_db, ripple_100mhz_db | VREG tone over VDD tone, ring running |
| frozen_running_gap_db | \|psr_20mhz_db - ripple_20mhz_db\| |
| equation_error_db | largest gap between .ac and the closed form, 1 kHz to 100 MHz; judged |
| vctrl_pole_mhz, vctrl_phase_deg_2p5mhz | 3 dB frequency of VREG/VCTRL and its phase lag at 2.5 MHz |
| model_phase_margin_deg | main loop phase margin from the closed form |
| band, ring_mhz, r_vco_ohm | ring load at each tap |
| decap_pf, decap_overdrive_v | C_decap and its gate overdrive |
| cpu_s | CPU time of the three decks |

## 5. Results

All figures below are from the schematics with junction areas and estimated
wire loads, made by `signoff sim signoff/didfabricpll.toml regulator` on
commit 04e3723. That commit carries the bias mirror of section 1, the quiet
neighbours of VCTRL described in "Ring oscillator and band bank", Section 4.5,
and the output buffer's clk_out front end of commit 30ff596. Both rows are met
at every corner. The judged figures are given first, beside those of commit
3267a7c, which had neither the bias mirror nor the quiet neighbours.

| Row | Limit | tt | ss_hot | ff_cold | tt, ss_hot, ff_cold on 3267a7c |
|---|---|---|---|---|---|
| supply_rejection, psr_db (dB) | ≤ −25 | −36.92 | −37.02 | −36.44 | −32.93, −33.45, −32.43 |
| supply_equation, equation_error_db (dB) | ≤ 3 | 1.04 | 1.27 | 0.53 | 0.44, 1.00, 0.18 |
| cpu_s (s) | bench budget, about 120 | 78.0 | 71.8 | 113.5 | 105.0, 84.7, 156.0 |

CPU time depends on the machine's load; these runs shared the machine with
other simulations.

The figures at each tap are given below (tap 5 / tap 12). The frozen ring with
its make-up gives the running ring's rejection at 20 MHz within 0.29 dB at
every tap, and the running-ring tones are nowhere larger than the .ac worst,
so psr_db is the .ac worst.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| psr_db (dB) | −40.45 / −36.92 | −40.94 / −37.02 | −39.95 / −36.44 |
| at (MHz) | 56.2 / 63.1 | 39.8 / 50.1 | 63.1 / 79.4 |
| .ac at 20 MHz (dB) | −41.86 / −39.78 | −41.92 / −40.60 | −41.57 / −39.41 |
| running ring at 20 MHz (dB) | −42.16 / −39.66 | −42.12 / −40.66 | −41.76 / −39.48 |
| frozen against running, 20 MHz (dB) | 0.29 / 0.12 | 0.21 / 0.06 | 0.19 / 0.07 |
| running ring at 100 MHz (dB) | −42.34 / −38.22 | −44.67 / −39.99 | −40.69 / −36.65 |
| VCTRL/VDD at 20 MHz (dB) | −46.59 / −46.15 | −47.74 / −47.21 | −45.56 / −45.16 |
| equation_error_db (dB) | 1.04 / 0.76 | 1.27 / 1.08 | 0.53 / 0.36 |
| VCTRL→VREG pole (MHz) | 64.3 / 77.0 | 45.4 / 57.4 | 86.0 / 103.5 |
| its phase lag at 2.5 MHz (°) | 3.23 / 2.73 | 4.57 / 3.66 | 2.42 / 2.04 |
| main loop phase margin, closed form (°) | 70.1 / 66.9 | 70.2 / 64.7 | 71.4 / 67.8 |
| band, ring (MHz) | 7, 1009 / 4, 910 | 7, 728 / 6, 921 | 5, 1021 / 2, 936 |
| r_vco (ohm) | 467 / 371 | 635 / 480 | 362 / 289 |
| C_decap (pF), overdrive (V) | 82.7, 0.49 / 84.1, 0.74 | 80.9, 0.53 / 82.9, 0.76 | 83.9, 0.49 / 85.0, 0.76 |

At ss_hot the low tap runs in band 7, the fastest, at 728 MHz, since no band
reaches 900 MHz there.

The bench was also run at the two crossings by `signoff sim` with `--at` on
the same commit: ss at 1.71 V and −40 °C (`--corner ss_hot --at temp=-40`),
and ff at 1.71 V and 125 °C (`--corner ff_cold --at vdd=1.71 --at temp=125`).
Both rows hold there, as given below (tap 5 / tap 12).

| Figure | ss, 1.71 V, −40 °C | ff, 1.71 V, 125 °C |
|---|---|---|
| psr_db (dB), judged worst | −38.55 | −35.06 |
| psr_db by tap (dB) | −42.46 / −38.55 | −38.34 / −35.06 |
| at (MHz) | 50.1 / 63.1 | 0.001 / 56.2 |
| .ac at 20 MHz (dB) | −43.24 / −40.38 | −39.13 / −39.88 |
| running ring at 20 MHz (dB) | −43.52 / −40.47 | −39.30 / −39.76 |
| frozen against running, 20 MHz (dB) | 0.28 / 0.09 | 0.17 / 0.12 |
| running ring at 100 MHz (dB) | −44.08 / −39.40 | −43.27 / −37.42 |
| VCTRL/VDD at 20 MHz (dB) | −48.78 / −48.61 | −45.37 / −44.78 |
| equation_error_db (dB) | 0.99 / 0.70 | 0.59 / 0.80 |
| VCTRL→VREG pole (MHz) | 59.0 / 77.5 | 47.8 / 67.5 |
| its phase lag at 2.5 MHz (°) | 3.36 / 2.67 | 4.23 / 3.08 |
| band, ring (MHz) | 7, 720 / 6, 1068 | 6, 853 / 4, 915 |
| C_decap (pF), overdrive (V) | 82.8, 0.36 / 84.3, 0.60 | 81.4, 0.56 / 83.2, 0.79 |
| cpu_s (s) | 103.6 | 80.0 |

At the fast, hot crossing the low tap's worst lies at the bottom of the sweep,
1 kHz, where the rejection is the pass device's g_o less gm times the gate's
overshoot of VDD (section 3). The decoupling capacitor's least overdrive is
0.36 V, at the low tap at the slow, cold crossing, where it still gives
82.8 pF.

## 6. Supply ripple through VCTRL

In the loop VCTRL is a supply path of its own, and it sets the rejection as
the loop sees it. In release 0.1 the loop filter's switch wells and the pump's
up switch and amplifier input coupled VDD onto it, so that in this bench,
which carries the filter and the pump, VCTRL carried −32 to −38 dB of the
supply at 20 MHz (commit 3267a7c). The regulator passes VCTRL to VREG at
nearly 0 dB inside its control bandwidth. With the filter's wells and the
pump's up-switch well on filtered supplies and the pump amplifier's input
behind a low-pass, VCTRL carries −44.8 to −48.8 dB at 20 MHz over the corners
and crossings (section 5).

The rest of VCTRL's tone is now the regulator's own. The input pairs'
gate-drain capacitance from X, which follows VDD, onto VCTRL is 7.2 to 7.4 fF
(c_x_control, tt), and C2 is only 1.5 pF. The worst of the closed form with
the filter and pump's feed left out differs from the full one by at most
0.1 dB over the corners and crossings, except at the low tap of the fast, hot
crossing (0.8 dB). The scratch decks of "Ring oscillator and band bank",
Section 4.2, show the same at tt: the tone on the regulator's supply alone
puts −46.1 dB on VCTRL, and −41.7 dB on VREG, against −47.5 dB on VREG with
VCTRL held by 1 nF. The regulator's coupling onto VCTRL therefore nearly
doubles the ripple that its supply rejection leaves on VREG at 20 MHz. A
cascode on the input pairs' drains would keep X off VCTRL; it was not tried.

The design targets of the architecture, −32 dB from 1 kHz to 100 MHz and
−35 dB at 20 MHz, are met at every corner and crossing: the worst is −35.06 dB
(tap 12 at the fast, hot crossing), and at 20 MHz −39.13 dB (tap 5 at the same
crossing).

## 7. Planted fault

The fault `regulator_decap_vdd` returns the source and drain of M10 to VDD. No
channel forms under the gate, and the capacitance on VREG falls from about
83 pF to 15 pF. VREG then carries −18 to −27 dB of the supply at 100 MHz, and
supply_rejection fails at tt and ss_hot, as given below. The patch was applied
with `patch -p1` to a copy of commit 04e3723, netlisted with `make netlist`,
and run by `signoff sim` at each corner (schematic). The equation's row fails
with it, since the closed form takes C_decap in strong inversion.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| psr_db with the fault (dB) | −22.87 (missed) | −18.37 (missed) | −26.55 (met) |
| psr_db clean (dB) | −36.92 | −37.02 | −36.44 |
| equation_error_db with the fault (dB) | 8.22 (missed) | 9.48 (missed) | 7.59 (missed) |
| C_decap with the fault, tap 5 / tap 12 (pF) | 15.7 / 14.8 | 15.6 / 14.7 | 15.7 / 14.8 |

With the fault the worst of psr_db lies at 100 MHz at tap 5 at every corner,
where the .ac and the running ring's tone agree within 0.02 dB. On commit
3267a7c, before the bias mirror and the quiet neighbours, the fault read
−23.43, −18.91 and −26.78 dB.