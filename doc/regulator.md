# Regulator

## 1. Design

The regulator makes VREG follow VCTRL and keeps supply ripple off the ring. A
PMOS pass device (M7) drives VREG, which carries the ring, the output buffer's
VREG-side stage and 83 pF of NMOS decoupling (M10, 50 fingers of L = 4 um).
A one-eighth copy of the pass device (M8) drives the replica node,
whose load is an LVT diode (M9) drawing one eighth of the ring and buffer
current at the same voltage. The replica node has about 25 fF (C_rep), so
the replica loop stays fast where C_decap has already slowed the main loop.

The error amplifier is a single stage with two NMOS input pairs into one PMOS
mirror. The main pair (M1, M2) compares VREG with VCTRL and the replica pair
(M3, M4) compares the replica node with VCTRL, so the output X is driven by
(1 - k)(VREG - VCTRL) + k(V_replica - VCTRL). The weight k is the replica
pair's share of the input transconductance, about 0.09 over the corners.
The mirror refers X to VDD, and the pass gates' own C_GS goes to VDD, so the
gate follows supply ripple. C_GS of the two pass devices is about 0.85 pF,
while the gate's capacitance to ground C_X stays near 25 fF.

With a fast replica loop the control response has a pole at
1/(2 pi k r_vco C_decap), which k keeps above 50 MHz. The bias input sinks
10 uA into a diode (M11) that sets both tails, which take 350 uA together.
With enable low the tails are cut and M14 pulls the pass gates to VDD.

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
| M11, M12, M13 | bias diode, tails (27 and 8 units) | nfet_01v8 | 2 / 1 | 1 |
| M14 to M17 | standby pull-up, tail cut-off, enable inverter | 1.8 V | minimum | 1 |

## 3. Testbench

The `regulator` bench runs `vco` with the output buffer as its load, band 5,
and VCTRL at 1.19 V behind 10 kohm and 30 pF, which puts the ring near
900 MHz at typical. The bias cell supplies the bias current, so its own
supply sensitivity is part of the result.

`benches/regulator.sp` takes the small-signal figures. The .ac analysis
linearises the circuit with the ring frozen at its metastable point, where it
draws about a third of its running current. A short transient of two rings
alone at VCTRL +- 25 mV first gives the running average current and r_vco,
and a bench current sink on VREG makes up the difference, so that the
operating point carries the running current. The deck then prints the
operating point of every regulator transistor and runs VDD to VREG from
1 kHz to 100 MHz, VCTRL to VREG up to 1 GHz, and the frozen ring's own
admittance.

`benches/regulator_tones.sp` starts the ring from its enable edge, puts 25 mV
tones at 20 and 100 MHz on VDD together, and measures the VREG ripple at each
over the last 200 ns, which hold whole periods of both tones.

`measure/regulator.py` prints the figures in the table below.

| Figure | Meaning |
|---|---|
| psr_db | largest VREG/VDD from 1 kHz to 100 MHz (.ac) |
| psr_20mhz_db | VREG/VDD at 20 MHz (.ac) |
| vctrl_pole_mhz | 3 dB frequency of VREG/VCTRL |
| vctrl_phase_deg_2p5mhz | phase lag of VREG/VCTRL at 2.5 MHz |
| ripple_20mhz_db, ripple_100mhz_db | VREG tone over VDD tone, ring running |
| equation_error_db | largest gap between .ac and the equation, 1 kHz to 100 MHz |
| model_phase_margin_deg | main loop phase margin from the equation |

## 4. Equation

`model/regulator.py` solves the regulator by nodal analysis with the
elements taken from the bench's own operating point. It extends Eq. (1) and
(2) of Heo and Jeong, "An Analysis of a VCO Voltage Regulator for Reducing the
Effect of Power Supply Noise", which keep C_GS5, C_GD5 and C_X, with the
replica node of their Eq. (3) to (5). Each amplifier transistor is kept as
its gm, gds, gmbs and capacitances, overlap included, because the
low-frequency rejection is a small difference of large terms. The ring enters
as r_vco of its running average and the frozen ring's capacitance, and VCTRL
as a node with the bench's source resistance and capacitance. The bias cell's
output ripple, taken from the same .ac run, drives the tails' gates. The
closed form of Eq. (1) is kept for the plain regulator and is checked against
the nodal solution in `tests/test_regulator.py`.
