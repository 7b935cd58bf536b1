# Ring oscillator and band bank

## 1. Design

The ring (`xschem/ring.sch`, a sub-schematic of `vco`) is three inverters
that run from VREG. The NMOS are nfet_01v8_lvt at their minimum length of
0.15 um (10 um in four fingers), for current and a small gate load against
the drawn wiring (below). The PMOS are pfet_01v8_lvt at their minimum length of
0.35 um, with sources and bodies on VREG, so supply ripple does not reach
their threshold. A standard-threshold PMOS has almost no overdrive at the low
end of the VREG window and is not used.

Each ring node carries seven MIM units (cap_mim_m3_1), top plate on the node,
each switched to vss by an nfet_01v8. Kit cells at VDD decode band[2:0] so
that unit j is switched in for band <= j: band 0 has all seven units and is
the slowest, band 7 has none. The units are graded for equal steps of about
20% in frequency, which leaves more than 24% of overlap between adjacent
bands at every corner. The on-resistance of each switch times its unit is
near 18 ps, and the switches are kept narrow because their off-state
junctions load band 7. With no unit switched in, a node holds mostly the
gates and drains of the stages, so the drawn wiring slows band 7 most: 20 to
28 fF on each ring node and 3.2 to 5.7 fF on each switch node, in series with
its unit, made the extracted ring run at about 0.85 of its schematic there.
With NMOS of 12/0.30 um, twice the minimum length for flicker noise, the
extracted band 7 reached 795.7 MHz at tap 9 at ss_hot, below the 900 MHz that
pll_control must accept, while band 0 at tap 5 gave 170.1 MHz at ss_hot and
398.9 MHz at ff_cold (bench oscillator, extracted, commit c7b50de). At the
minimum length the whole bank moves up, the top band by 20% and the bottom
one by 9 to 19% (commit c1cbddd). The units were then made 5% larger and
their switches 15% narrower, which lowers the bottom band and lifts the top
one by a few percent each, for margin at both ends. The flicker noise of the
shorter NMOS rises, against a jitter estimate of 5.99 ps at tt in the
phase-domain model of release 0.2, where the limit is 12 ps; the model was
not rerun on the new ring. The figures below are from the bench oscillator
on the extraction of commit 90d771f, run by `signoff sim` at each corner.

| Corner | accept_high_mhz (band 7, tap 9) | low_mhz (band 0, tap 5) | high_mhz | overlap_pct | accept_overlap_pct |
|---|---|---|---|---|---|
| tt | 1412.5 | 279.9 | 1673.5 | 34.5 | 12.6 |
| ss_hot | 973.8 | 179.5 | 1156.5 | 33.0 | 11.2 |
| ff_cold | 2063.4 | 456.2 | 2420.4 | 32.7 | 11.5 |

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
| M1, M3, M5 | ring NMOS | nfet_01v8_lvt | 10 / 0.15 | 4 |
| M2, M4, M6 | ring PMOS | pfet_01v8_lvt | 24 / 0.35 | 8 |
| M7 | enable foot of the first stage | nfet_01v8_lvt | 24 / 0.15 | 8 |
| M8 | enable pull-up of the first node | pfet_01v8_lvt | 2 / 0.35 | 1 |
| x8 | driver of the M7 and M8 gates | sky130_fd_sc_hd__buf_4 | kit cell | 1 |
| R1 | resistor of the foot driver's supply filter | res_xhigh_po | 0.69 / 100 | 1 |
| M38 | capacitor of the foot driver's supply filter | nfet_01v8 | 20 / 10 | 2 |
| C1 to C21 | band units 0 to 6 of each node | cap_mim_m3_1 | 7.50 down to 4.07, square | 1 |
| M9 to M14 | output inverters | LVT pairs | NMOS 2 to 2.5 / 0.15, PMOS 4 to 5 / 0.35 | 1 |
| M15, M16 | always-on transmission gate to osc_b | LVT pair | NMOS 1 / 0.15, PMOS 2 / 0.35 | 1 |
| M17 to M37 | unit switches | nfet_01v8 | 6.6 down to 2.05 / 0.15 | 1 |

## 3. Band coverage

The band coverage of the drawn ring, on the extraction, is in Section 1 and
in `doc/band_ratio.md`, and CI's figures are in the README. The figures
below are those of release 0.2, from the schematic with its estimated wire
loads and the ring's earlier sizes (NMOS 12/0.30 um, units 7.32 down to
3.97 um, switches 7.8 down to 2.4 um), in the `oscillator` bench (vco with the regulator, output_buffer with 200 fF,
ladder_dac precharging VCTRL to tap 5 or tap 12, bias), run by `signoff sim`
at each corner on commit 1e98835, which carries the foot driver of Section 1.
They match release 0.1 to within 0.2 MHz, and every row holds (range_low at
most 500 MHz, range_high at least 900 MHz, band_overlap at least 3%).

| Corner | low_mhz | high_mhz | overlap_pct | Adjacent band ratios | CPU (s) |
|---|---|---|---|---|---|
| tt | 264.3 | 1553.0 | 28.6 | 1.193 to 1.217 | 146 |
| ss_hot | 178.0 | 1103.1 | 24.7 | 1.213 to 1.224 | 156 |
| ff_cold | 410.1 | 2168.2 | 29.9 | 1.167 to 1.210 | 156 |

The release 0.2 ring alone, driven from a VREG source in a deck outside the benches with
the same ngspice start-up file, gave the current, the dynamic resistance
r_vco = dVREG/dI and the gain below at tt (release 0.1 schematic; the foot
driver added since does not change the ring's own devices). The current
hardly depends on the band.

| VREG (V) | I(VREG) (mA) | r_vco (ohm) | K_vco (GHz/V), band 0 to band 7 | Exponent S |
|---|---|---|---|---|
| 1.026 | 0.47 to 0.52 | 580 to 617 | 0.62 to 2.19 | 2.2 to 2.5 |
| 1.278 | 0.96 to 1.03 | 427 to 444 | 0.63 to 2.10 | 1.7 to 1.9 |

## 4. Supply-tone sideband

The runs of this section are release 0.2's, on the schematic with its
estimated wire loads and the ring's earlier sizes; they were not repeated on
the drawn vco, whose sideband figures are in the README, Section 4.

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
VCTRL. The final run settles 50 ns and records three tone periods at 20 ps
steps, of which the measurement fits the two whole periods that the edges
span; 20 ps steps read the sideband within 0.05 dB of 11 ps steps (scratch
decks, tt). `measure/sideband.py` fits the edge times with an offset, a
period, a slow frequency drift and the tone, and reads each sideband as beta/2
of the carrier, after Eq. (2) of "A Study on Phase-Noise and Jitter due to the
Power Supply Noise of the CMOS Ring Oscillator" (narrowband phase modulation).
The drift term takes out the bench's own settling, which otherwise read as a
floor of -58 dBc with no tone; with it the floor is -72 dBc at 11 ps steps and
-68 dBc at 20 ps steps (scratch decks, tt). The run fails, with no figure,
when f0 is more than 0.5% from 900 MHz or when the band search had to clamp
the band to 0 or 7, which the deck logs as band_clamped = 1. A second
output_buffer driven by clean 900 MHz inputs gives the buffer's own delay
sensitivity, buffer_ps_per_v. Its activity raises the judged sideband by
0.6 dB at tt and by 2.0 dB at the slow, cold crossing, where f0 lies 3.1 MHz
from its 900 MHz (scratch decks of Sections 4.2 and 4.4, commit 04e3723); the
bench reads high by that much. Since commit 3e95b51 it has an enable net of
its own, which moved the reading by under 0.02 dB, so the excess does not
come through the enable net; its likely path is the transient's shared time
steps (see the failure note on the sideband bench's second buffer).

### 4.2 Sideband by path

Each path was measured alone at tt with a scratch copy of the bench in which
every block's supply and logic inputs come from a source of their own, the
tone on one group and the others quiet (scratch decks outside the repository,
schematic, band 5, VCTRL from 1.152 V through 1 Mohm, 11 ps steps, 100 ns of
settling and a record of four tone periods, of which the fit uses the three
whole periods that the edges span). The groups are the regulator's supply, the
ring's VDD with its band inputs (the band decoder, whose supply also feeds the
foot driver's filter), the ring's enable input (the foot), output_buffer, each
of the four blocks on VCTRL, and bias.

Every run carries the bench's own floor, the sideband that the deck reads with
no tone, as a phasor that is the same in every run. The table therefore gives
each path net of that floor, as the larger of its four sidebands (upper and
lower, on rising and on falling edges). Net of the floor the paths add as
phasors: their sum agrees with the run with the tone on every group to within
0.04 dB on each of the four sidebands, in all three columns. Without the floor
taken off the sum agreed to within 0.2 dB in the first two columns, but after
all mends the nine copies of the -72 dBc floor move it by 1.6 dB.

The three columns are the blocks of release 0.1 (ring and loop_filter of
commit ef2ae43, f0 = 900.7 MHz), the first mends of Section 4.3 (ring and
loop_filter of commit 9167bed, every other block as in release 0.1, f0 =
900.7 MHz), and all mends (commit 04e3723, f0 = 901.3 MHz). Commit 04e3723
carries the mends of Section 4.5, the output_buffer's clk_out front end of
commit 30ff596, and the changes made in between to the pump's unit current and
to the wire loads of bias, ladder_dac and window_comparator. The phase is that
of the path's upper sideband on rising edges, and VCTRL and VREG give the tone
that the path puts there, relative to the tone on VDD, after all mends.

| Path | Release 0.1 (dBc) | First mends (dBc) | All mends (dBc) | Phase (deg) | VCTRL (dB) | VREG (dB) |
|---|---|---|---|---|---|---|
| whole, tone on every group | -30.5 | -33.9 | -43.4 | -50 | -46.3 | -41.3 |
| VCTRL network, sum of the four below | -32.5 | -34.9 | -62.2 | -168 | -62.2 | |
| loop_filter's switch wells and drivers | -44.4 | -83.0 | -80.5 | 179 | -81.4 | -80.8 |
| ladder_dac, buffer off | -40.9 | -40.8 | -70.5 | -116 | -70.2 | -70.2 |
| window_comparator, biased | -44.9 | -44.9 | -69.7 | 157 | -69.7 | -69.8 |
| charge_pump, up and down inactive | -49.7 | -49.7 | -72.7 | -176 | -72.6 | -72.5 |
| VREG alone (regulator's supply) | -42.2 | -42.2 | -41.7 | -71 | -46.1 | -41.7 |
| ring foot (enable input) | -48.4 | -98.5 | -91.7 | | -105.9 | -97.1 |
| band decoder (ring's VDD, band inputs) | -49.8 | -49.8 | -49.9 | 88 | -103.1 | -79.3 |
| output_buffer | -50.4 | -50.4 | -52.6 | 5 | -106.5 | -72.7 |
| bias | -54.3 | -54.2 | -62.4 | -110 | -64.6 | -62.3 |
| no tone (floor, as read) | -72.3 | -72.5 | -71.9 | | | |

With the size-4 foot driver of commit 1e98835 the whole bench and the foot
alone read -33.9 and -72.5 dBc (as read, floor included). The bench itself
reads -42.9 dBc at tt on commit 04e3723 (Section 4.4), 0.5 dB above the
scratch deck with the tone on every group, which reads -43.4 dBc with the
bench's 20 ps steps, 50 ns of settling and record as well. The gap is the
bench's second output_buffer (Section 4.1): added to the scratch deck on an
enable net shared with the other blocks, as in the bench, it raises the
sideband to -42.8 dBc.

In release 0.1 most of the sideband came from VCTRL's neighbours: the four
blocks on VCTRL gave -32.5 dBc together, against -42.2 dBc from the
regulator's own supply, since the regulator passes VCTRL to VREG at about 0 dB
at 20 MHz and C2 is only 1.5 pF. The largest single coupling was ladder_dac's
output switch (its 40 um PMOS has its drain on VCTRL, and its well and off
gate sat on VDD). The first mends took the filter's and the foot's paths below
the floor (Section 4.3), and the mends of Section 4.5 took ladder_dac,
window_comparator and charge_pump to -69.7 to -72.7 dBc each, so that the four
blocks on VCTRL now give -62.2 dBc together.

After all mends most of the sideband comes through VREG from the regulator's
own supply. That path alone gives -41.7 dBc, more than the whole, and it
brings VCTRL's tone with it: with the tone on the regulator's supply alone
VCTRL carries -46.1 dB, nearly all of the -46.3 dB that it carries with the
tone on every group. Its likely route is the gate-drain capacitance of the
regulator's input pairs, 7.2 fF from X, which follows VDD, onto VCTRL
(regulator bench, tt, commit 04e3723). In a scratch copy with VCTRL held by 1
nF the regulator's path falls to -47.4 dBc and its VREG tone from -41.7 to
-47.5 dB, so the regulator's own coupling onto VCTRL nearly doubles the ripple
that its supply rejection leaves on VREG.

The band decoder's path is nearly opposite to the VREG path (88 against
-71 degrees), likely because a higher VDD lowers the on-resistance of the unit
switches and so slows the ring, while it raises VREG and speeds the ring. It
takes 3.8 dB off the VREG path and is left on VDD. The output buffer's path
lies at 5 degrees on rising edges and puts 2.0 dB back there; on falling edges
it is -60.4 dBc, and the whole deck reads -45.6 dBc. The other paths move the
sum by 0.4 dB or less each and by 0.1 dB together. The bias path fell from
-54.2 to -62.4 dBc, and the tone that it puts on VCTRL from -48.8 to -64.6 dB.
With VCTRL held by 1 nF and the tone on every group, the sideband reads
-45.9 dBc.

### 4.3 Mends in the ring and the filter

The loop filter's bypass PMOS has its drain on VCTRL, and in release 0.1 its
well and the inverter that holds its gate off sat on raw VDD. The wells of all
five PMOS switches and the nine cells that drive them now sit on VDD filtered
inside the filter by 290 kohm of xhigh poly and a 1.7 pF MOS capacitor, which
takes the filter's path from -44.4 dBc to below the floor. The switches see
the same DC levels as before, so R, C1, C2 and the four settings are
unchanged. The foot's gate drive of Section 1 takes the foot's path from
-48.4 dBc to below the floor. Together they take the sideband at tt from -30.5
to -33.9 dBc (scratch decks of Section 4.2, commit 9167bed).

### 4.4 Sideband at the corners

The figures below are from `signoff sim` of the `sideband` bench on commit
04e3723 (schematic). The crossings were run the same way with `--at`, as in
"Regulator", Section 5: ss at 1.71 V and -40 °C (`--corner ss_hot --at temp=-40`) and
ff at 1.71 V and 125 °C (`--corner ff_cold --at vdd=1.71 --at temp=125`).
Band, VCTRL, f0_mhz and buffer_ps_per_v are those of commit 04e3723. The
column for the first mends is the same bench on commit 1e98835, and the column
for release 0.1 the same deck and measurement on the ring and loop_filter of
commit ef2ae43, run as a scratch copy with each corner's header from signoff.
The release 0.1 bench, which held VCTRL with loop_filter alone, had read
-36.2, -35.0 and -35.6 dBc (CI run of d79e925). The crossings were run on
commit 04e3723, and the slow, cold one also on commit f7ab7d4 (below).

| Corner | Band | VCTRL (V) | f0_mhz | Release 0.1 (dBc) | First mends (dBc) | sideband_dbc (dBc) | buffer_ps_per_v | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 1.152 | 900.70 | -30.5 | -33.7 | -42.9 | 30.9 | 99 |
| ss_hot | 7 | 1.083 | 901.35 | -29.8 | -33.0 | -40.7 | 22.4 | 93 |
| ff_cold | 3 | 1.191 | 899.98 | -29.8 | -32.5 | -42.1 | 23.6 | 116 |
| ss, 1.71 V, -40 °C | 7 | 1.039 | 903.13 | | | -34.8 | 114.5 | 127 |
| ff, 1.71 V, 125 °C | 5 | 1.094 | 900.47 | | | -44.4 | 10.6 | 117 |

The -30 dBc row holds at every corner and at both crossings, by 4.8 to
14.4 dB. The -40 dBc stretch goal is met at the three corners, by 0.7 dB at
ss_hot, and missed at the slow, cold crossing by 5.2 dB. No band was clamped.
The CPU times were taken on a machine shared by several benches.

The slow, cold crossing was split by path in the same way as Section 4.2
(scratch decks with that corner's header, band 7, VCTRL from 1.039 V, 20 ps
steps, 100 ns of settling and a record of four tone periods, f0 = 903.6 MHz),
with the four blocks on VCTRL rippled together. Net of the floor the paths add
to the run with the tone on every group within 0.05 dB, as given below.

| Path | Sideband (dBc) | Phase (deg) | VCTRL (dB) | VREG (dB) |
|---|---|---|---|---|
| whole, tone on every group | -36.8 | -54 | -48.3 | -42.8 |
| VCTRL network, the four blocks together | -59.0 | -167 | -63.2 | -63.6 |
| VREG alone (regulator's supply) | -39.5 | -79 | -47.0 | -43.6 |
| ring foot (enable input) | -98.4 | | -100.2 | -101.5 |
| band decoder (ring's VDD, band inputs) | -76.4 | | -100.2 | -102.8 |
| output_buffer | -42.5 | 3 | -100.4 | -70.5 |
| bias | -56.4 | -104 | -58.6 | -60.4 |
| no tone (floor, as read) | -66.7 | | | |

In band 7 no unit is switched in, so the band decoder's cancelling path is
gone, and the ring's gain is higher (the bench's search slope S is 2.86,
against 2.08 at tt). The VREG path is 2.2 dB larger than at tt, and the output
buffer's path is 10 dB larger, in line with buffer_ps_per_v of 114.5 ps/V,
against 30.9 ps/V at tt and the 60 ps/V that the architecture allots to the
buffer. The two lie 82 degrees apart and give -36.8 dBc together in the
scratch deck. The same bench on commit f7ab7d4, whose circuits differ from
04e3723 only in output_buffer, read -35.2 dBc there with buffer_ps_per_v of
75.5 ps/V, so the crossing missed the stretch goal before the new clk_out
front end as well.

The bench reads 2.0 dB more at this crossing than the scratch deck with the
tone on every group, which reads -36.8 dBc with the bench's step, settling and
record too. The gap is the bench's second output_buffer, driven from clean
900.0 MHz inputs, while f0 lies 3.1 MHz above it: added to the scratch deck on
an enable net shared with the other blocks, as in the bench, it raises the
sideband to -34.75 dBc, while the shared enable net alone leaves it at
-36.8 dBc. An enable net of its own (commit 3e95b51) did not change the
bench's reading, so the excess does not come through a circuit node; the
transient's shared time steps are the likely path. The bench with no
tone reads -48.5 dBc at this crossing, against -67 dBc for the scratch deck.
Without that artifact the sideband at the crossing is -36.8 dBc, which still
misses the stretch goal by 3.2 dB.

### 4.5 Mends outside the ring and the filter

The mends that an earlier version of this section proposed, after scratch
trials that reached -41.2 dBc at tt, were made in the blocks themselves and
merged in commit f7ab7d4. They are listed below with the path of each block
alone after the first mends and after all mends (Section 4.2, net of the
floor).

| Block | Mend | Commits | First mends (dBc) | All mends (dBc) |
|---|---|---|---|---|
| ladder_dac | output switch's well, the NAND and inverter that hold its gate off, and the off-state pull-ups on VDD filtered by 290 kohm and 1.7 pF inside the ladder; the pair's right branch held on that rail when off | aea9378, 672d9f5 | -40.8 | -70.5 |
| window_comparator | both VCTRL input gates behind 500 kohm and 0.1 pF, a 0.15 us low-pass | aea9378 | -44.9 | -69.7 |
| charge_pump | the dummy amplifier's VCTRL input behind 500 kohm and 0.1 pF; the up switches' well on VDD filtered by 290 kohm and 1.7 pF | aea9378, 672d9f5 | -49.7 | -72.7 |
| regulator | bias diode and tails in units of 4/2 um, whose gates filter the bias cell's supply ripple; figures of the bias path | c86e28d | -54.2 | -62.4 |

The RC on the comparators' inputs also filters the kickback of their strobes,
and its time constant is short against the eight agreeing strobes that a band
decision takes. The pump's amplifier only needs VCTRL at the pace of the loop.
With these mends the sideband at tt went from -33.9 to -43.4 dBc in the
scratch decks and from -33.7 to -42.9 dBc in the bench.

### 4.6 Open-loop sideband against tone frequency

The scratch deck of Section 4.2 with the tone on every group, tt, band 5,
VCTRL from 1.152 V, commit 04e3723, 20 ps steps and 50 ns of settling, gives
the open-loop sideband below for a 50 mVpp tone. The fit uses two whole tone
periods from 1 to 20 MHz, four at 50 MHz and nine at 100 MHz. The loop is not
closed in this deck. Beside it are the 1/fm estimate, K_vco times the VREG
tone present in the deck over the tone frequency with K_vco = 1.6 GHz/V from
Section 5, and the phase-domain model of `signoff sim
signoff/didfabricpll.toml model --corner tt` on the same commit, in band 5,
without and with the loop's error transfer (Eq. (10) of
"Phase-domain model", Section 6).
The model bench prints sideband_model_dbc = -39.5 dBc, its worst band at
20 MHz (band 6), and sideband_worst_model_dbc = -23.8 dBc at
sideband_worst_tone_mhz = 1.32 MHz; the band 5 figures were read from the same
run by the model's own functions at these tones.

| Tone (MHz) | Sideband (dBc) | VCTRL tone (dB) | VREG tone (dB) | 1/fm estimate (dBc) | Model, open loop (dBc) | Model, closed loop (dBc) |
|---|---|---|---|---|---|---|
| 1 | -30.6 | -54.3 | -46.2 | -20.2 | -20.0 | -23.9 |
| 2 | -31.8 | -52.9 | -45.6 | -25.6 | -25.5 | -25.0 |
| 5 | -35.5 | -49.7 | -44.1 | -32.0 | -32.1 | -30.4 |
| 7 | -37.9 | -48.8 | -43.5 | -34.4 | -34.4 | -33.1 |
| 20 | -43.4 | -46.2 | -41.2 | -41.2 | -41.2 | -41.0 |
| 50 | -48.9 | -45.4 | -39.2 | -47.2 | -45.6 | -45.6 |
| 100 | -54.1 | -45.2 | -40.5 | -54.5 | -48.5 | -48.5 |

The estimate and the model's open loop agree with each other to within 0.2 dB
up to 20 MHz, since the model's VDD→VREG, from the regulator deck with VCTRL
on the filter and pump, matches the VREG tone in the scratch deck; at 50 MHz
the model's buffer term puts them 1.6 dB apart. Both lie above the transistor
deck, by 2.2 dB at 20 MHz and by 10.4 to 10.6 dB at 1 MHz. The difference is
the band decoder's path, which the model leaves out: it sees the whole tone on
VDD, falls as 1/fm like the VREG path, and is nearly opposite to it. At 2 MHz
it reads -29.9 dBc alone at 79 degrees (scratch deck with the tone on the
ring's VDD and band inputs alone), more than the whole deck's -31.8 dBc, and
the regulator's supply alone reads -29.0 dBc at -40 degrees. With the tone on
every group but the decoder's the deck reads -25.1 dBc at 2 MHz, within 0.5 dB
of the estimate and the model's open loop (scratch decks). Below 5 MHz the
regulator rejects more of the tone, so the decoder's share grows as the tone
falls. At 100 MHz the falling edges read -54.1 dBc and the rising edges
-55.9 dBc, near the estimate. The model reads 6 dB more there, where its sum
depends on the phase between its buffer term (33 ps/V in the model run) and
its VREG term, which was not checked against the transistor deck path by path.

The model columns above are those of release 0.2's model. Since release 1.0
the model carries the band decoder's path, measured by its ring supply deck
(`doc/model.md`, section 6.1).

The loop, whose bandwidth is 1.3 to 1.9 MHz at tt in the model, removes little
of the tone at 5 MHz and above, and near its bandwidth its error transfer
peaks. The specification judges the 20 MHz tone only; the model's closed-loop
worst of -23.8 dBc near 1.3 MHz lacks the decoder's path, and no closed-loop
transistor run at tones near the loop bandwidth was made.

### 4.7 Planted fault

With the ring PMOS bodies on VDD (`tests/faults/ring_pmos_body_vdd.patch`,
applied with `patch -p1` to a scratch copy of commit 04e3723, `make netlist`,
then `signoff sim` of the sideband bench, schematic), the sideband reads as
given below.

| Corner | Clean (dBc) | With the fault (dBc) | Fault minus clean, rising edges (dBc) | Its phase (deg) |
|---|---|---|---|---|
| tt | -42.9 | -31.7 | -30.1 | 88 |
| ss_hot | -40.7 | -34.6 | -31.4 | 89 |
| ff_cold | -42.1 | -34.4 | -31.8 | 89 |

The difference of the two runs' upper sidebands, taken as phasors, is the body
path: about -30 to -32 dBc, nearly opposite to the clean paths (-52 to
-70 degrees). Before the mends of Section 4.5 the clean sideband was of the
same size and the fault lowered it (-39.2 dBc at tt against -33.7 dBc clean,
commit 1e98835). Now the body path dominates and the fault raises the sideband
by 6 to 11 dB, but the clean paths still take 1.5 to 3.2 dB off it, and the
-30 dBc row holds by 1.7 dB at tt. The bench does not catch the fault at the
-30 dBc row, and it stays a listed miss; the -40 dBc stretch goal, which gates
nothing, is missed with it at every corner.

On the drawn vco the fault gives -29.3 dBc at tt, which fails the -30 dBc
row there, but not at ss_hot or ff_cold (-32.2 and -33.0 dBc, CI of
c5d0a7e). The fault is now aimed at the row supply_pushing_direct of bench
`pushing`, which measures the body path without the regulator's: the vco's
pushing by a ±25 mV supply step with VCTRL held, less the part through VREG,
at 900 MHz. With the fault it reads -82.2, -66.5 and -69.2 MHz/V at tt,
ss_hot and ff_cold, against -7.2, 0.7 and -4.5 MHz/V clean and a limit of
16 MHz/V either way, at which a flat path alone would give -40 dBc, a
third of the -30 dBc row's amplitude (extracted vco, commit 49d1274, `doc/ci_time.md`, section 3.7).

## 5. Limitations

The tuning exponent S is 1.7 to 2.5, above the 0.94 to 1.4 that the loop was
planned with, because VREG runs close to the PMOS threshold. At the band and
VREG that give 900 MHz in the sideband bench, the ring alone has K_vco of 1.57
to 1.60 GHz/V at the three corners (1.3 to 1.9 GHz/V over the bands that reach
900 MHz at tt, and 2.5 GHz/V at ss and -40 °C), against the planned 0.68 to
1.1 GHz/V. A poly resistor in series with each stage output lowers S to about
1.5, but costs about 20% more ring current and most of the frequency margin of
band 7 at ss_hot, so it is not used.

The sideband meets the -30 dBc row at the three corners and both crossings and
the -40 dBc stretch goal at the three corners (Section 4.4), on commit
04e3723. It misses the stretch goal at the slow, cold crossing (ss, 1.71 V,
-40 °C), by 5.2 dB in the bench and by 3.2 dB without the bench's second
buffer. The largest remaining path is the regulator's own: the ripple that its
supply rejection leaves on VREG, nearly doubled by the tone that its input
pairs put on VCTRL (Section 4.2). At the slow, cold crossing the output
buffer's delay on VDD comes next, at 114.5 ps/V in the bench's clean buffer
against the architecture's 60 ps/V, and band 7 has no band decoder path to
cancel part of the VREG path. Neither was mended here. The likely mends are a
cascode on the drains of the regulator's input pairs, so that X does not drive
VCTRL through their gate-drain capacitance, and a clk_out front end whose
delay moves less with VDD at low VREG and cold; neither was tried. The
sideband scales with K_vco.

The band decoder's path lowers the sideband by cancelling part of the VREG
path, and at 2 MHz it is as large as the VREG path. The phase-domain model
leaves it out, so below 7 MHz its open-loop figure lies 3.4 to 10.6 dB above
the transistor deck (Section 4.6), and its closed-loop worst tone of -23.8 dBc
near 1.3 MHz is likely too high by a similar amount. No closed-loop transistor
run at such tones was made. A fault of the same sign as the decoder's path
(Section 4.7) raises the sideband but keeps it under the -30 dBc row, so the
bench cannot catch such a fault.