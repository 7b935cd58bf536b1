# Ring oscillator and band bank

## 1. Design

The ring (`xschem/ring.sch`, a sub-schematic of `vco`) is three inverters
that run from VREG. The NMOS are nfet_01v8_lvt at twice the minimum length
for flicker noise. The PMOS are pfet_01v8_lvt at their minimum length of
0.35 um, with sources and bodies on VREG, so supply ripple does not reach
their threshold. A standard-threshold PMOS has almost no overdrive at the low
end of the VREG window and is not used.

Each ring node carries seven MIM units (cap_mim_m3_1), top plate on the node,
each switched to vss by an nfet_01v8. Kit cells at VDD decode band[2:0] so
that unit j is switched in for band <= j: band 0 has all seven units and is
the slowest, band 7 has none. The units are graded for equal steps of about
20% in frequency, which leaves more than 24% of overlap between adjacent
bands at every corner. The on-resistance of each switch times its unit is
near 15 ps, and the switches are kept narrow because their off-state
junctions load band 7. With no unit switched in, a node holds 150 to 158 fF,
so that a further 15 fF of wiring lowers the frequency by 8 to 9%.

The first stage has an NMOS foot gated by enable and a small PMOS that holds
its output at VREG while enable is low. The ring then stops with defined node
levels and starts on the rising enable edge, within 1.5 ns, from VREG = 0.85
to 1.40 V at every corner. The output osc is taken from the first node through
two inverters, and osc_b through one inverter and an always-on transmission
gate that matches the delay of the extra inverter. Their skew is about 6
degrees of the period at most.

The ports are given below.

| Port | Direction | Function |
|---|---|---|
| vreg | inout | regulated supply of the ring and its output inverters |
| band0, band1, band2 | in | band code at VDD levels, band 0 slowest |
| enable | in | high runs the ring, low stops it |
| osc, osc_b | out | complementary VREG-level outputs to the level shifter |
| vdd, vss | inout | decoder supply and ground |

## 2. Devices

The main devices are listed below (W and L in um).

| Device | Role | Type | W / L | Fingers |
|---|---|---|---|---|
| M1, M3, M5 | ring NMOS | nfet_01v8_lvt | 12 / 0.30 | 4 |
| M2, M4, M6 | ring PMOS | pfet_01v8_lvt | 24 / 0.35 | 8 |
| M7 | enable foot of the first stage | nfet_01v8_lvt | 24 / 0.15 | 8 |
| M8 | enable pull-up of the first node | pfet_01v8_lvt | 2 / 0.35 | 1 |
| C1 to C21 | band units 0 to 6 of each node | cap_mim_m3_1 | 7.32 down to 3.97, square | 1 |
| M9 to M14 | output inverters | LVT pairs | NMOS 2 to 2.5 / 0.15, PMOS 4 to 5 / 0.35 | 1 |
| M15, M16 | always-on transmission gate to osc_b | LVT pair | NMOS 1 / 0.15, PMOS 2 / 0.35 | 1 |
| M17 to M37 | unit switches | nfet_01v8 | 7.8 down to 2.4 / 0.15 | 1 |

## 3. Measured figures

The figures below are from the schematic with its estimated wire loads, in
the `oscillator` bench (vco with the regulator, output_buffer with 200 fF,
ladder_dac precharging VCTRL to tap 5 or tap 12, bias), run by `signoff sim`
at each corner.

| Corner | low_mhz | high_mhz | overlap_pct | Adjacent band ratios | CPU (s) |
|---|---|---|---|---|---|
| tt | 264.3 | 1553 | 28.6 | 1.193 to 1.217 | 95 |
| ss_hot | 177.9 | 1103 | 24.7 | 1.213 to 1.224 | 125 |
| ff_cold | 410.1 | 2168 | 30.0 | 1.167 to 1.210 | 127 |

The ring alone, driven from a VREG source in a deck outside the benches with
the same ngspice start-up file, gives the current, the dynamic resistance r_vco = dVREG/dI and the gain below at tt. The current hardly
depends on the band.

| VREG (V) | I(VREG) (mA) | r_vco (ohm) | K_vco (GHz/V), band 0 to band 7 | Exponent S |
|---|---|---|---|---|
| 1.026 | 0.47 to 0.52 | 580 to 617 | 0.62 to 2.19 | 2.2 to 2.5 |
| 1.278 | 0.96 to 1.03 | 427 to 444 | 0.63 to 2.10 | 1.7 to 1.9 |

The `sideband` bench holds VCTRL through loop_filter (setting of N = 16 to
18) and finds the band and VCTRL for 900 MHz, then puts a 25 mV, 20 MHz tone
on VDD. Its figures, from `signoff sim` at each corner, are below. The
buffer's own sensitivity is measured on a second output_buffer driven by
clean inputs.

| Corner | Band | VCTRL (V) | sideband_dbc | buffer_ps_per_v | CPU (s) |
|---|---|---|---|---|---|
| tt | 5 | 1.152 | -36.2 | 43.0 | 103 |
| ss_hot | 7 | 1.082 | -35.0 | 29.3 | 93 |
| ff_cold | 3 | 1.191 | -35.6 | 40.7 | 111 |

## 4. Limitations

The tuning exponent S is 1.7 to 2.5, above the 0.94 to 1.4 that the loop was
planned with, because VREG runs close to the PMOS threshold. At the band and
VREG that give 900 MHz in the sideband bench, the ring alone has K_vco of 1.57
to 1.60 GHz/V at the three corners (1.3 to 1.9 GHz/V over the bands that reach
900 MHz at tt, and 2.5 GHz/V at ss and -40 C), against the planned 0.68 to
1.1 GHz/V. A poly resistor in series with each stage output lowers S to about
1.5, but costs about 20% more ring current and most of the frequency margin of
band 7 at ss_hot, so it is not used.

The sideband is 0 to 1.2 dB inside the -35 dBc design target. The buffer's
delay sensitivity alone would give about -50 dBc, so nearly all of it comes
through VREG, and it scales with K_vco.
