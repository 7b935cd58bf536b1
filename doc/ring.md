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

The first stage has an NMOS foot (M7) and a small PMOS (M8) that holds its
output at VREG while enable is low. The ring then stops with defined node
levels and starts on the rising enable edge. The foot is a series switch
inside the ring, so its gate must be as quiet as VREG: a kit buffer of size 4
(x8) drives M7 and M8 from a supply of its own, VDD filtered by 290 kohm of
xhigh poly (R1) and a 1.7 pF MOS capacitor (M38). The filter's corner is
near 0.3 MHz, 35 dB below the 20 MHz tone, and the buffer draws only its
switching charge, so the gates still reach the full supply. The band decoder
stays on VDD: its path partly cancels the VREG path (Section 4.2).

The start was run at tt with the ring alone, VREG from a source, band 5 and
enable rising through 1 kohm (scratch deck, schematic of commit 1e98835).
The first rise of osc follows the middle of the enable edge by the times
below; the buffer adds 0.12 to 0.13 ns to the direct drive of release 0.1
(a size-1 buffer added 0.33 to 0.38 ns). The other corners were not run.

| VREG (V) | Release 0.1, direct drive (ns) | Buffered drive (ns) |
|---|---|---|
| 0.85 | 1.97 | 2.09 |
| 1.15 | 0.98 | 1.10 |
| 1.40 | 0.71 | 0.83 |

The output osc is taken from the first node through two inverters, and osc_b
through one inverter and an always-on transmission gate that matches the
delay of the extra inverter. Their skew is about 6 degrees of the period at
most.

The ports are given below.

| Port | Direction | Function |
|---|---|---|
| vreg | inout | regulated supply of the ring and its output inverters |
| band0, band1, band2 | in | band code at VDD levels, band 0 slowest |
| enable | in | high runs the ring, low stops it |
| osc, osc_b | out | complementary VREG-level outputs to the level shifter |
| vdd, vss | inout | decoder and foot-driver supply, and ground |

## 2. Devices

The main devices are listed below (W and L in um).

| Device | Role | Type | W / L | Fingers |
|---|---|---|---|---|
| M1, M3, M5 | ring NMOS | nfet_01v8_lvt | 12 / 0.30 | 4 |
| M2, M4, M6 | ring PMOS | pfet_01v8_lvt | 24 / 0.35 | 8 |
| M7 | enable foot of the first stage | nfet_01v8_lvt | 24 / 0.15 | 8 |
| M8 | enable pull-up of the first node | pfet_01v8_lvt | 2 / 0.35 | 1 |
| x8 | driver of the M7 and M8 gates | sky130_fd_sc_hd__buf_4 | kit cell | 1 |
| R1 | resistor of the foot driver's supply filter | res_xhigh_po | 0.69 / 100 | 1 |
| M38 | capacitor of the foot driver's supply filter | nfet_01v8 | 20 / 10 | 2 |
| C1 to C21 | band units 0 to 6 of each node | cap_mim_m3_1 | 7.32 down to 3.97, square | 1 |
| M9 to M14 | output inverters | LVT pairs | NMOS 2 to 2.5 / 0.15, PMOS 4 to 5 / 0.35 | 1 |
| M15, M16 | always-on transmission gate to osc_b | LVT pair | NMOS 1 / 0.15, PMOS 2 / 0.35 | 1 |
| M17 to M37 | unit switches | nfet_01v8 | 7.8 down to 2.4 / 0.15 | 1 |

## 3. Band coverage

The figures below are from the schematic with its estimated wire loads, in
the `oscillator` bench (vco with the regulator, output_buffer with 200 fF,
ladder_dac precharging VCTRL to tap 5 or tap 12, bias), run by `signoff sim`
at each corner on commit 1e98835, which carries the foot driver of Section 1.
They match release 0.1 to within 0.2 MHz, and every row holds (range_low at
most 500 MHz, range_high at least 900 MHz, band_overlap at least 3%).

| Corner | low_mhz | high_mhz | overlap_pct | Adjacent band ratios | CPU (s) |
|---|---|---|---|---|---|
| tt | 264.3 | 1553.0 | 28.6 | 1.193 to 1.217 | 146 |
| ss_hot | 178.0 | 1103.1 | 24.7 | 1.213 to 1.224 | 156 |
| ff_cold | 410.1 | 2168.2 | 29.9 | 1.167 to 1.210 | 156 |

The ring alone, driven from a VREG source in a deck outside the benches with
the same ngspice start-up file, gave the current, the dynamic resistance
r_vco = dVREG/dI and the gain below at tt (release 0.1 schematic; the foot
driver added since does not change the ring's own devices). The current
hardly depends on the band.

| VREG (V) | I(VREG) (mA) | r_vco (ohm) | K_vco (GHz/V), band 0 to band 7 | Exponent S |
|---|---|---|---|---|
| 1.026 | 0.47 to 0.52 | 580 to 617 | 0.62 to 2.19 | 2.2 to 2.5 |
| 1.278 | 0.96 to 1.03 | 427 to 444 | 0.63 to 2.10 | 1.7 to 1.9 |

## 4. Supply-tone sideband

### 4.1 The bench

The `sideband` bench (`benches/sideband.sp`) puts a 50 mVpp, 20 MHz tone on
VDD and judges the larger sideband at f0 +- 20 MHz on clk_out, which drives
200 fF, with edges taken at half the instantaneous VDD as a VDD gate sees
them. VCTRL is fed as in lock: through loop_filter (setting 3, N = 16 to 18,
no precharge) and charge_pump (enabled, ratio 18, up and down inactive), with
ladder_dac (buffer off, code 8) and window_comparator (biased, not strobed)
on the same node, as in the PLL. VCTRL's DC stands for the loop's DC action
and comes from a bench source through 1 Mohm, about 200 times the impedance
of the VCTRL node at 20 MHz (C2 of 1.5 pF beside 15 kohm and C1), so the tone
sees only the filter, the pump and their neighbours. Every logic input
(enable, band bits, filter setting, pump inputs, DAC code) is driven from
VDD or ground through 1 kohm, so high inputs carry the tone as the PLL's own
logic would.

The deck first finds the band and VCTRL that give 900 MHz: band 4 at
mid-window gives the band, and three steps on ln f against ln VCTRL give
VCTRL. The final run settles 50 ns and keeps three tone periods at 20 ps
steps, which read the sideband within 0.05 dB of 11 ps steps (scratch deck,
tt). `measure/sideband.py` fits the edge times with an offset, a period, a
slow frequency drift and the tone, and reads each sideband as beta/2 of the
carrier, after Eq. (2) of "A Study on Phase-Noise and Jitter due to the
Power Supply Noise of the CMOS Ring Oscillator" (narrowband phase
modulation). The drift term takes out the bench's own settling, which
otherwise read as a floor of -58 dBc with no tone; with it the floor is
-72 dBc at 11 ps steps and -68 dBc at 20 ps steps (scratch decks, tt). The
run fails, with no figure, when f0 is more than 0.5% from 900 MHz or when
the band search had to clamp the band to 0 or 7, which the deck logs as
band_clamped = 1. A second output_buffer driven by clean 900 MHz inputs
gives the buffer's own delay sensitivity, buffer_ps_per_v.

### 4.2 Sideband by path

Each path was measured alone at tt with a scratch copy of the bench in which
every block's supply and logic inputs come from a source of their own, the
tone on one group and the others quiet (scratch decks outside the
repository, schematic, band 5, VCTRL 1.152 V, 11 ps steps, 100 ns of
settling and four tone periods, f0 = 900.7 MHz). The paths add as phasors:
their sum agrees with the run with the tone on every group to within 0.1 dB,
before and after the mends. The table gives the larger sideband of each path
alone, the phase of its upper sideband on the rising edges, and the tone
that the path puts on VCTRL. "Before" is the ring and loop_filter of
release 0.1 (commit ef2ae43) and "after" those of commit 9167bed; every
other block is the same in both. With the size-4 foot driver of commit
1e98835 the whole bench and the foot alone read the same, -33.9 and
-72.5 dBc.

| Path | Before (dBc) | Phase (deg) | VCTRL (dB) | After (dBc) | Phase (deg) | VCTRL (dB) |
|---|---|---|---|---|---|---|
| whole bench | -30.5 | -89 | -31.9 | -33.9 | -84 | -34.3 |
| VCTRL network, sum of the four below | -32.5 | | | -35.0 | | |
| loop_filter's switch wells and drivers | -44.6 | -105 | -44.2 | -75.6 (floor) | | -81.6 |
| ladder_dac, buffer off | -40.9 | -98 | -40.7 | -40.9 | -98 | -40.7 |
| window_comparator, biased | -45.1 | -115 | -44.7 | -45.0 | -115 | -44.7 |
| charge_pump, up and down inactive | -49.8 | -96 | -49.4 | -49.8 | -96 | -49.4 |
| VREG alone (regulator's supply) | -42.2 | -70 | -46.9 | -42.2 | -70 | -46.9 |
| ring foot (enable input) | -48.5 | -91 | -94 | -72.2 (floor) | | -92 |
| band decoder (ring's VDD, band inputs) | -49.7 | +82 | -92 | -49.7 | +83 | -92 |
| output_buffer | -51.0 | +6 | -95 | -51.0 | +6 | -95 |
| bias | -53.3 | +26 | -48.9 | -53.3 | +26 | -48.9 |
| no tone (floor) | -72.3 | | | -72.5 | | |

Most of the sideband reaches the ring through VREG, but most of VREG's
ripple comes from VCTRL and not from the regulator's own supply rejection:
the regulator passes VCTRL to VREG at about 0 dB at 20 MHz, and C2 is only
1.5 pF, so a few femtofarads from VDD onto VCTRL matter. In release 0.1 the
four blocks on VCTRL gave -32.5 dBc together, against -42.2 dBc from the
regulator with a quiet VCTRL. The largest single coupling is ladder_dac's
output switch (its 40 um PMOS has its drain on VCTRL, its well on VDD and its
off gate driven from VDD). The foot added -48.5 dBc in phase with the VREG
path. The band decoder's path is opposite in sign, likely because a higher
VDD lowers the on-resistance of the unit switches and so slows the ring,
while it raises VREG and speeds the ring; it takes about 2 dB off and is
left on VDD.
The output buffer and the bias contribute -51 and -53 dBc.

### 4.3 Mends in the ring and the filter

The loop filter's bypass PMOS has its drain on VCTRL, and in release 0.1 its
well and the inverter that holds its gate off sat on raw VDD. The wells of
all five PMOS switches and the nine cells that drive them now sit on VDD
filtered inside the filter by 290 kohm of xhigh poly and a 1.7 pF MOS
capacitor, which takes the filter's path from -44.6 dBc to below the floor.
The switches see the same DC levels as before, so R, C1, C2 and the four
settings are unchanged. The foot's gate drive of Section 1 takes the foot's
path from -48.5 dBc to the floor. Together they take the sideband at tt from
-30.5 to -33.9 dBc (scratch decks).

### 4.4 Sideband at the corners

The figures below are from `signoff sim` of the `sideband` bench on commit
1e98835 (schematic). The "before" column is the same deck and measurement on
the ring and loop_filter of release 0.1 (commit ef2ae43), run as a scratch
copy with each corner's header from signoff. The release 0.1 bench, which
held VCTRL with loop_filter alone, had read -36.2, -35.0 and -35.6 dBc (CI
run of d79e925).

| Corner | Band | VCTRL (V) | f0_mhz | Before (dBc) | sideband_dbc | buffer_ps_per_v | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 5 | 1.153 | 900.33 | -30.5 | -33.7 | 41.8 | 137 |
| ss_hot | 7 | 1.082 | 900.89 | -29.8 | -33.0 | 29.8 | 138 |
| ff_cold | 3 | 1.192 | 899.63 | -29.8 | -32.5 | 38.8 | 127 |

With VCTRL's real neighbours, release 0.1 missed the -30 dBc row at ss_hot
and ff_cold. With the mends of Section 4.3 the row holds at every corner by
2.5 to 3.7 dB, and the -40 dBc stretch goal is missed at every corner. No
band was clamped; at ss_hot band 4 ran at 509 MHz in the search, and the
band estimate would ask for band 8, and fail, below about 475 MHz. The CPU
times were taken on a machine shared by several benches.

### 4.5 Mends proposed outside the ring and the filter

The remaining large paths run through ladder_dac, window_comparator,
charge_pump and the regulator, which this note does not change. Three mends
were tried on scratch copies of their netlists at tt, on top of the mends of
Section 4.3 (scratch decks, schematic, same conditions as Section 4.2).

| Mend tried | Path alone (dBc) | Whole bench (dBc) |
|---|---|---|
| none (commit 9167bed) | | -33.9 |
| ladder_dac: output switch's well, its gate drivers and the off-state tail pull-up on VDD filtered by 290 kohm and 1.7 pF | -40.9 to -60.1 | |
| window_comparator: 100 kohm and 1 pF in series with its VCTRL input | -45.0 to -74 | |
| both of the above | | -39.4 |
| and charge_pump: 100 kohm and 1 pF in series with its amplifier's VCTRL input | -49.8 to -64.9 | -41.2 |

With all three the rest is the regulator's own path (-42.2 dBc, VREG ripple
-42.3 dB) together with the bias and the output buffer, and the stretch goal
is reached at tt by 1.2 dB. An RC on the comparator's input also filters the
kickback of its strobes. Its time constant of 0.1 us is short against the
eight agreeing strobes that a band decision takes. The pump's amplifier only
needs VCTRL at the pace of the loop.

### 4.6 Open-loop sideband against tone frequency

The same scratch deck with the tone on every group, tt, band 5 and VCTRL
1.152 V, commit 9167bed, 20 ps steps, gives the open-loop sideband below for
a 50 mVpp tone. The loop is not closed here; the phase-domain model adds the
loop's rejection below its bandwidth. The 1 and 2 MHz runs keep two tone
periods.

| Tone (MHz) | Sideband (dBc) | VCTRL tone (dB) | VREG tone (dB) | 1/fm estimate (dBc) |
|---|---|---|---|---|
| 1 | -24.7 | -50.0 | -44.6 | -18.6 |
| 2 | -23.3 | -44.5 | -41.6 | -21.6 |
| 5 | -24.9 | -37.9 | -36.2 | -24.2 |
| 7 | -26.3 | -36.3 | -34.7 | -25.6 |
| 20 | -33.9 | -34.2 | -32.6 | -32.6 |
| 50 | -40.4 | -34.3 | -33.3 | -41.3 |
| 100 | -45.9 | -34.5 | -38.0 | -52.4 |

The estimate is K_vco times the VREG tone actually present in the bench over
the tone frequency, with K_vco = 1.6 GHz/V from Section 5, and it holds to
about 1 dB from 5 to 50 MHz. At 100 MHz the falling edges read -45.9 dBc and
the rising edges -67 dBc, so a path that does not fall as 1/fm, such as the
output buffer's own delay on VDD (about -50 dBc from buffer_ps_per_v), sets
the figure there. Below 5 MHz the regulator rejects more of the
tone, and the band decoder's path, which sees the whole tone on VDD and is
opposite in sign, is likely the reason the sideband falls below the
estimate; that was not run by path. A 7 MHz tone gives -26.3 dBc open-loop,
above the -30 dBc that the row asks at 20 MHz, and the loop, whose bandwidth
is near 2 MHz, removes little of it.

### 4.7 Planted fault

With the ring PMOS bodies on VDD (`tests/faults/ring_pmos_body_vdd.patch`)
applied to a scratch copy of commit 1e98835, the sideband deck reads -39.2 dBc
at tt against -33.7 dBc without the fault (schematic). The body path is
opposite in sign to the VREG path, as the band decoder's is, so the fault
lowers the sideband, and the -30 dBc row holds; the fault stays a listed
miss.

## 5. Limitations

The tuning exponent S is 1.7 to 2.5, above the 0.94 to 1.4 that the loop was
planned with, because VREG runs close to the PMOS threshold. At the band and
VREG that give 900 MHz in the sideband bench, the ring alone has K_vco of 1.57
to 1.60 GHz/V at the three corners (1.3 to 1.9 GHz/V over the bands that reach
900 MHz at tt, and 2.5 GHz/V at ss and -40 C), against the planned 0.68 to
1.1 GHz/V. A poly resistor in series with each stage output lowers S to about
1.5, but costs about 20% more ring current and most of the frequency margin of
band 7 at ss_hot, so it is not used.

The sideband meets the -30 dBc row by 2.5 to 3.7 dB and misses the -40 dBc
stretch goal. Its largest remaining paths are the couplings of ladder_dac,
window_comparator and charge_pump onto VCTRL, which the regulator passes to
VREG, and the regulator's own supply rejection; Section 4.5 gives the mends
tried for the first three. It scales with K_vco. The band decoder's path
lowers the sideband by cancelling part of the VREG path, and a fault of the
same sign (Section 4.7) lowers it further, so the bench cannot catch such a
fault.
