# CI time

## 1. Budget

`.ci/run` builds the netlists and the drawn vco, runs `make test`, then runs
`signoff run` on `signoff/didfabricpll.toml` and `signoff/vco.toml`. It must
end within 120 minutes on a machine that may have only 2 cores, so its CPU
total must be at most 170 minutes on the developers' machine, measured by
`/usr/bin/time` on a clean clone with an empty HOME and nothing else
running. It must also leave room: this release adds a few benches (clk_out
gate rows, a gate-level standby run, more logic cases), about 10 to 15 CPU
minutes, and the next release adds the whole transistor loop at N = 10 at
every corner.

The reference is a clean clone of commit 915a928, whose circuits are those
of release 1.0. Its `.ci/run` took 13,444 CPU seconds (224 CPU minutes,
13,315 user and 129 system) and 53.5 minutes of wall time on 8 cores, with
only light other activity. Another machine, about four times faster in
ngspice, ran the same commit in 56.5 CPU minutes with every figure equal to
the digit, so CPU times are compared on the developers' machine only.

## 2. Where the time went

The table below gives each bench's own CPU figure (`cpu_s`) in the
reference run, in seconds. The planted faults rerun their rows at every
corner of the row.

| Bench | tt | ss_hot | ff_cold | Other runs | Total |
|---|---|---|---|---|---|
| loop | 1148.8 | 1317.7 | 1085.8 | | 3552.3 |
| spur | 143.5 | 125.8 | 202.9 | 10 mismatch samples at tt, 1803.0 | 2275.2 |
| model | 560.8 | 408.4 | 556.2 | | 1525.4 |
| oscillator | 279.8 | 271.4 | 289.1 | | 840.3 |
| divider_low, at 1.71 V, −40 and 125 °C | 92.1, 93.7 | 87.5, 88.5 | 101.4, 100.3 | | 563.5 |
| divider | 76.7 | 76.1 | 85.1 | | 237.9 |
| regulator | 118.5 | 120.0 | 136.3 | | 374.8 |
| sideband | 114.1 | 102.3 | 121.7 | | 338.1 |
| wake | 626.9 | | | | 626.9 |
| standby | 66.5 | | | | 66.5 |
| logic, flow | | | | 11.1 and about 264 | about 275 |
| fault pump_ratio_bits_swapped (model bench) | 538.8 | 376.6 | 541.6 | | 1457.0 |
| fault regulator_decap_open (regulator bench) | | | | | about 290 |
| fault ring_pmos_body_vdd (sideband bench) | 90.5 | 112.0 | 115.9 | | 318.4 |
| fault band_search_wrong_way (logic bench) | | | | 22.4 | 22.4 |
| `signoff/vco.toml` | | | | | about 200 |

Inside the benches the time went mostly into a few decks (reference run).

| Deck | tt | ss_hot | ff_cold | What sets its length |
|---|---|---|---|---|
| loop: band probes, preset run and closed run | 726.4 | 886.6 | 676.7 | closed run to 1.2, 1.6 and 1.0 µs at 20 ps; probes and preset run about 9,500 time points (13,500 at ff_cold, which probed two bands) |
| loop: charge | 229.0 | 189.8 | 226.1 | 14 reference cycles, ring running |
| loop: drift | 140.6 | 192.5 | 121.1 | the closed run's length at 22 ps |
| spur: balance runs | 114.2 for 10 | 101.6 for 11 | 167.9 for 10 | one 30 ns run a try, 12 to 17 tries a mismatch sample |
| spur: spur_gain | 29.3 | 24.3 | 34.9 | eight bands of 40 ns |
| model: ring_supply | 295.3 | 186.5 | 219.0 | 190 ns a band, in the 3, 2 and 2 bands that hold 900 MHz in the window |
| model: tuning | 106.1 | 84.1 | 141.3 | eight bands, three levels of 24 ns and 9 cycles |
| model: isf | 82.2 | 63.5 | 106.0 | 30 kicks at 100 steps a period, tight tolerances |

The decks that run the blocks on VCTRL beside the vco (pfd, pump, filter,
ladder and comparators, about 100 kit cells) cost about 11 ms a time point,
against about 2.5 ms for the vco with its buffer alone (ring_supply and
tuning decks at tt, reference run). With the default solver, factoring and
solving took 21% of the ring_supply deck's transient (ngspice's own
accounting, `rusage all`, band 6 at tt).

## 3. Changes made

Every change keeps the rows, corners, mismatch samples and faults, and
every bench's checks. CPU seconds measured while other helpers' runs shared
the machine (a load of 4 to 5 on its 8 cores) came out up to 1.6 times those
of the reference for the same work: a spur balance run took 15 s against
10.5 s, with the same deck. The changes are therefore compared by ngspice's
own counts (time points written, Newton iterations, runs), which the load
does not move, and by standalone runs of one deck after another in the same
minutes.

### 3.1 Planted fault of the pump's ratio bits

`pump_ratio_bits_swapped` reran the whole model bench at three corners
(1457 CPU s). It is now aimed at a row of the project's own, `pump_ratio`:
bench `pump` (`benches/pump.sp`, `measure/pump.py`) solves the pump's
output current into VCTRL held at mid-window, up alone and down alone, for
N = 10 to 18, and prints the largest gap of I(N)/I(18) from N/18 on either
side, in percent. The table below gives its runs (schematic, commit
33ee6ed).

| Run | tt | ss_hot | ff_cold | CPU a corner |
|---|---|---|---|---|
| `pump.ratio_error_pct`, clean tree | 0.157 | 0.167 | 0.155 | 2.2 to 2.3 s |
| the same with `tests/faults/pump_ratio_bits_swapped.patch` applied | 223.92 | 223.90 | 223.92 | 2.3 to 2.5 s |

The row's limit is 2%. The currents equal those of the model bench's pump
deck to the digit at tt (4.7463 uA up at N = 10, 8.6784 uA down at N = 18).
With the patch applied, `bandwidth_low` still fails: `signoff sim` of bench
`model` at tt on a copy of commit 915a928 with the patch gave a least
bandwidth of 0.737 MHz against the row's 1.0 MHz (unfaulted 1.355 MHz;
model, 598 CPU s), as the faulted runs of release 1.0 did (0.74, 0.77 and
0.81 MHz at tt, ss_hot and ff_cold).

### 3.2 Loop bench

The closed run was looked at every 0.2 µs from 0.6 µs and stopped once the
last 24 reference cycles lay within 80 ps of theirs. Read on the reference
run's phase errors, that stopped it at 1.2, 1.6 and 1.0 µs, while the error
stays within 100 ps from 0.46, 0.78 and 0.28 µs on and lock asks 16 such
cycles. It is
now looked at every 0.05 µs from 0.5 µs and stopped once the last 16 cycles
lie within 80 ps; the error still shrinks then, so at the stop 19 to 22
cycles lie within 100 ps. The steps are 22 ps, 50 a cycle at 900 MHz as in
the block decks, from the last band probe on, in place of 20 ps. The two
probes that choose the band last 30 ns at 40 ps steps in place of 40 ns at
20 ps: they only choose the band, with 7% or more between 900 MHz and the
nearest probe, and give the exponent from a ratio of frequencies, which the
step hardly moves (734.01 against 734.74 MHz and 1188.85 against 1192.51
MHz at tt). The preset run lasts 50 ns in place of 70 ns, the divider's
first edge coming at about 40 ns, and the first band guessed at 1.89 V is 3,
the one found at ff_cold, so that corner probes one band, not two.

The charge deck holds the skews 0, ±0.1 and ±1 ns, 10 cycles in place of
14: the slopes rest on the 1 ns skews and the straight-line check on the
0.1 ns ones. The drift deck runs as long as the closed run, so it shortens
with it. The charge, drift and band decks take KLU (section 3.6).

Standalone runs of the loop deck up to 0.3 µs of closed loop, the reference
run's deck against the new one one after the other (tt, netlists of
915a928, `rusage all` added), gave 24,766 against 19,183 accepted time points
and 106,464 against 86,375 Newton iterations, 442 against 352 CPU s: the
22 ps steps take 4% more iterations a point.

The table below gives the loop bench's counts before (reference run, 915a928)
and after (`signoff sim` of bench loop at each corner, commit 8dde68b,
extracted vco). The probes' and preset run's time points follow from their
steps, all of them held by the step limit; the other counts are the time
points that the decks wrote. The CPU figures were measured under the load
described above, and the filter deck, which did not change, took 9.2 s
before and 16.0 s after at tt.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| closed run stopped at (µs) | 1.20 → 0.90 | 1.60 → 1.30 | 1.00 → 0.75 |
| closed run's time points | 60,744 → 41,618 | 80,987 → 59,990 | 51,179 → 35,162 |
| probes and preset run, time points by the steps | 9,500 → 5,137 | 9,500 → 5,137 | 13,500 → 5,137 |
| charge deck's time points | 20,874 → 15,030 | 20,487 → 14,747 | 21,497 → 15,473 |
| drift deck's time points | 54,705 → 41,032 | 72,735 → 59,099 | 46,243 → 34,685 |
| cpu_s as measured (s) | 1148.8 → 1194.3 | 1317.7 → 1409.2 | 1085.8 → 941.4 |

### 3.3 Spur bench

Each N started from the previous N's skew, and N = 10 from zero skew and a
60 ps probe. Each N now starts from the typical corner's balanced skew
(bench spur at tt, 915a928: the recorded skew less its net charge over the
pump current found, 59.6 to 54.4 ps) plus the previous N's own offset from
that table, scaled by (N − 1)/N, as a fixed extra charge would scale; the
first correction takes the typical corner's pump current (4.144 uA at
N = 10) until a secant gives the run's own. The balance criterion, the
records and the measurement are unchanged. The balance runs and the gain
deck take KLU (section 3.6).

The balance runs fell from 174 to 146 over the three corners and the ten
samples: 9 at each corner, and 10 to 14 a sample in place of 12 to 17
(`signoff sim` of bench spur at each corner, and the samples one at a time
through `benches/run.tcl` with signoff's header of each sample, commit
8dde68b). N = 10 took two or three runs in eight samples, the table's skew
being that of the typical pump, and N = 16, where the ratio's top bit takes
over from the four below it, took two or three in six, the sample's
mismatch moving with the bits; the other N took one run, with a few
exceptions at N = 12 to 15 and 18. Section 4 gives the figures.

### 3.4 Model bench

The ring supply deck steps VDD over two whole periods in place of three
(140 ns a band in place of 190 ns, 74 cycles in place of 103 at tt) and
takes KLU. The tuning, isf and wake decks take KLU.

The ring supply deck wrote 6,399, 6,394 and 6,506 time points a band at
tt, ss_hot and ff_cold in place of 8,685, 8,678 and 8,834, in the same 3, 2
and 2 bands (`signoff sim` of bench model at each corner, commit 8dde68b).

### 3.5 Oscillator and divider_low benches

The oscillator bench takes 50 steps a cycle in place of 60, the notes' least
for a frequency, and its three sizing probes 40 ns at 40 ps in place of
60 ns at 20 ps: 57,360 time points a corner in place of 74,232 (by the
deck's own sizing). The divider_low run is looked at every 20 ns from
100 ns and stopped once ten feedback edges have followed the release, eight
whole periods after the first, else at 300 ns as before; the slowest case
(ss_hot, −40 °C, 242 MHz) still gives four periods. Both take KLU.

The divider_low runs wrote the time points below in place of 15,014 each
(`signoff sim` of bench divider_low at each corner and temperature, 1.71 V,
commit 8dde68b).

| Corner | −40 °C | 125 °C |
|---|---|---|
| tt | 13,039 (8 periods) | 10,030 (8 periods) |
| ss_hot | 15,044 (4 periods) | 13,039 (8 periods) |
| ff_cold | 9,027 (8 periods) | 8,024 (9 periods) |

The reference runs counted 9, 14, 4, 9, 16 and 20 periods in the same
order.

### 3.6 KLU

The transient decks of the oscillator, divider_low, spur, model (tuning,
ring_supply, isf, wake) and loop (band, charge, drift) benches take KLU in
place of the default sparse solver; the closed loop, the sideband and the
wake decks took it already. The noise decks (pump, filter, regulator,
ring_noise) keep the default solver, which `.noise` needs. Standalone runs of
one deck after the other, in the same minutes, gave the figures below.

| Deck, run | Default solver (CPU s) | KLU (CPU s) | Ratio | Time points, iterations (default; KLU) |
|---|---|---|---|---|
| ring_supply, band 6 at tt | 94.7 | 83.9 | 0.89 | 8,685, 34,114; 8,685, 34,112 |
| oscillator, tap 9, bands 0 to 3 at tt, two rounds | 43.7, 48.4 | 39.6, 38.0 | 0.84 | 11,236, 45,974; 11,237, 46,618 |
| tuning, band 7 at tt, two rounds | 17.9, 16.8 | 15.5, 15.5 | 0.89 | 4,566, 19,933; 4,554, 19,925 |
| divider_low, tt at 125 °C, two rounds | 77.7, 66.8 | 58.7, 61.4 | 0.83 | 10,030, 36,495; 10,030, 36,245 |
| drift, 0.3 µs at tt, two rounds | 49.5, 51.7 | 38.5, 46.4 | 0.84 | 13,766, 53,829; 13,766, 53,829 |
| charge, tt, two rounds | 221.4, 222.5 | 153.6, 177.7 | 0.75 | 15,851, 57,519; 15,858, 57,557 |
| spur_gain, tt, two rounds | 35.1, 35.4 | 31.9, 31.5 | 0.90 | 9,531, 39,012; 9,480, 38,705 |
| one spur balance run at N = 18, tt, two rounds | 19.3, 19.3 | 11.1, 12.1 | 0.60 | 718, 3,947; 711, 3,415 |
| one spur balance run at N = 10, tt, two rounds | 21.9, 23.3 | 16.7, 14.1 | 0.68 | 745, 4,017; 730, 3,464 |

Each row is a standalone ngspice run of the deck with signoff's start-up
lines, on the reference run's netlists and header (915a928), the deck as at
8dde68b, `rusage all` added. KLU saves the factoring and solving, and in the
spur runs it also needed 13% fewer Newton iterations. Where a bench's
figures can be compared to the digit, KLU left them nearly equal: the
oscillator's band frequencies moved by at most 0.014% (bench oscillator at
the three corners, 4c952bb against 8dde68b), divider_low's figures not at
all, the model bench's tuning curves by at most 0.008%, and the loop's charge
deck moved the pump currents in the fifth digit (8.11286 to 8.11282 uA at
tt).

### 3.7 Planted fault of the ring PMOS bodies

`ring_pmos_body_vdd` reran the whole sideband bench at three corners
(318.4 CPU s in the reference run) and was caught at tt alone, since with
the fault the sideband read −29.3, −32.2 and −33.0 dBc at tt, ss_hot and
ff_cold against the row's −30 dBc (CI of c5d0a7e). It is now aimed at a row
of the project's own, `supply_pushing_direct`, which it fails at every
corner.

Bench `pushing` (`benches/pushing.sp`, `measure/pushing.py`) runs two
copies of the vco side by side, each with its output buffer into 200 fF,
its own bias cell and the loop filter's passive equivalent (N = 16 to 18
setting), which holds VCTRL at mid-window through 1 GΩ as in
`benches/vco_supply.sp`. A 20 ns probe of band 4 picks the band nearest
900 MHz, as the sideband bench does. The step copy's supply is then
VDD − 25 mV, VDD + 25 mV and VDD − 25 mV again, the peaks of the sideband
row's tone, each level measured for 10 ns after a 1 ns edge and 1 ns of
guard. The reference copy stays at VDD − 25 mV with VCTRL 20 mV higher,
which gives the ring's gain from VREG. The measurement takes the clk_out
frequency over whole cycles in each window and VREG averaged over the same
cycles, subtracts the VREG path (that gain times the VREG step) from the
step's frequency change, and states the rest per volt at 900 MHz
(`direct_mhz_per_v`). The two low windows on either side of the high one
take out the bank's creep after the ring starts. The foot's gate filter
(290 kΩ and 1.7 pF, 0.5 µs) keeps the foot's path out of the windows, as it
keeps it off a 20 MHz tone.

The row's limit is 16 MHz/V either way. A path that bypasses the regulator
reaches the ring unfiltered, so its pushing K holds at 20 MHz, and a tone of
25 mV amplitude then puts each sideband at K × 25 mV / (2 × 20 MHz) of the
carrier, by narrowband phase modulation. The sideband row's −30 dBc is
0.032 of the carrier, and a direct path is allotted a third of it, the rest
being left to the regulator's own path, the band decoder's and the output
buffer's: at 16 MHz/V the sideband is 0.01, −40 dBc, which is also the
stretch goal. A direct path taking the whole row would be 50.6 MHz/V.

The bench's runs are given below, from `signoff sim` of bench pushing at
each corner on commit 49d1274 (extracted vco, output buffer and bias cell
schematics). The runs with the fault were made on a copy of the same commit
with `tests/faults/ring_pmos_body_vdd.patch` applied by `patch -p1` and
rebuilt by `make netlist layout`. Clean and faulted runs of a corner ran
side by side, under a load of 4 to 7 on the 8 cores.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, clk_out (MHz), clean | 5, 961.3 | 7, 940.9 | 2, 864.1 |
| VREG path, clean (MHz/V) | 24.77 | 26.64 | 20.68 |
| direct_mhz_per_v, clean (MHz/V) | −7.19 | 0.67 | −4.54 |
| clk_out with the fault (MHz) | 924.5 | 914.7 | 832.8 |
| direct_mhz_per_v with the fault (MHz/V) | −82.24 | −66.52 | −69.18 |
| sideband of the direct path alone, clean and with the fault (dBc) | −46.9, −25.8 | −67.5, −27.6 | −50.9, −27.3 |
| time points, probe and run | 575 and 2,278 | 523 and 2,247 | 711 and 2,362 |
| cpu_s, clean (s) | 31.6 | 31.2 | 50.8 |
| cpu_s with the fault (s) | 27.0 | 29.2 | 54.7 |

The clean figures lie 2.2 times or more inside the limit and the faulted
ones 4.1 times or more outside it. They agree with the model bench's ring
supply deck, which takes the VREG path out in the same way with the tuning
deck's gain, in the same bands: −6.35 ± 0.51, 0.15 ± 0.69 and
−3.90 ± 0.61 MHz/V at tt, ss_hot and ff_cold (section 4.3, commit 8dde68b).
With 15 ns windows the bench gave −7.09, 1.90 and −4.45 MHz/V clean and
−81.97, −65.45 and −66.45 MHz/V with the fault (commit 10a5575), and moving
those runs' windows by up to 5 ns moved every figure by less than
0.7 MHz/V.

With the patch applied, `sideband` still fails: `signoff sim` of bench
sideband at tt on a patched copy of commit 2ab376a gave −29.31 dBc against
−30 dBc (band 5, 901.6 MHz, extracted vco, 178.8 CPU s), as release 1.0 did
(−29.30 dBc, commit 0d36185). That run took 1.98 times the reference run's
90.5 s for the same corner, so the load of these runs about doubles CPU
time. The fault's reruns now take 110.9 CPU s at three corners in place of
318.4 s, and the row's clean runs add 113.6 s, both as measured under that
load.

### 3.8 Regulator and divider benches on KLU

The regulator bench's ring and tone decks and the divider bench's runs now
take KLU as well. The table below gives standalone runs of each deck with
the default solver and with KLU, run side by side on the netlists and
header of a CI run of commit bbad2ad at tt, under a load of about 6 on the
8 cores.

| Deck | Default solver (CPU s) | KLU (CPU s) | Figures |
|---|---|---|---|
| regulator_ring | 27.5 | 18.4 | the responses within 0.1% |
| regulator_tones | 113.1 | 97.5 | the ripple within 0.03 dB |
| divider, nine ratios | 117.6 | 114.1 | equal |

The bench's row figure psr_db moved from −33.3487 to −33.3481 dB.

## 4. Figures that moved

The figures that moved are given below, before (reference run, 915a928)
and after (runs of section 3, commit 8dde68b). Every row that passed still
passes, and every row that failed still fails; none came closer to its limit
than by the amounts shown.

### 4.1 Loop bench

The closed run is the same transient up to its new stop, apart from the
22 ps steps and the preset found by the coarser probes. The preset frequency
came 0.02% further from 900 MHz, which the model is fed as before, so the
model and the transistors moved together: the overshoot by 6 to 11% and the
settling by 4 to 12% at the three corners, and model_agreement fell from
6.1, 8.9 and 9.2% to 5.3, 8.7 and 8.4%. The mean error of the last 16 cycles
now reads the tail of the settling (doc/model.md, section 12), not the
static error. The pump currents moved by up to 0.74% (down at ff_cold), each
skew of the charge deck now following another one.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock time (µs) | 0.46 → 0.48 | 0.78 → 0.82 | 0.28 → 0.3 |
| locked cycles at the end | 35 → 19 | 39 → 22 | 34 → 21 |
| mean error of the last 16 cycles (ps) | −3.9247 → −44.335 | −33.05 → −62.01 | 25.675 → −12.863 |
| preset frequency error (%) | 0.082444 → 0.099 | 0.065889 → 0.085222 | 0.040444 → 0.059889 |
| initial phase error (ps) | 998.77 → 999.29 | 999.69 → 999.97 | 999.97 → 1002.6 |
| clk_out frequency, last 0.5 µs (MHz) | 899.9 → 899.76 | 899.93 → 899.88 | 899.88 → 899.77 |
| power (mW) | 3.8717 → 3.8721 | 3.4524 → 3.4532 | 4.9157 → 4.9154 |
| pump up (uA) | 8.1406 → 8.1128 | 6.1408 → 6.1444 | 10.628 → 10.583 |
| pump down (uA) | 8.0886 → 8.0579 | 5.9877 → 6.014 | 10.682 → 10.603 |
| zero-skew charge (fC) | −0.4275 → −0.4275 | −0.26584 → −0.26584 | −0.59265 → −0.59265 |
| largest gap from the two lines (fC) | 0.030655 → 0.033424 | 0.056086 → 0.074763 | 0.068052 → 0.030325 |
| drift at the run's end (MHz) | 0.49875 → 0.41137 | 1.4743 → 1.3329 | −0.14146 → −0.2227 |
| settling, transistors (µs) | 0.45706 → 0.47847 | 0.77053 → 0.81054 | 0.26583 → 0.29757 |
| settling, model (µs) | 0.48476 → 0.50367 | 0.79731 → 0.82958 | 0.29021 → 0.32267 |
| overshoot, transistors (ps) | 170 → 180.57 | 167.45 → 182.44 | 104.85 → 116.12 |
| overshoot, model (ps) | 162.96 → 173.79 | 152.57 → 166.62 | 104.98 → 115.74 |
| model_error_pct (%) | 6.0585 → 5.2662 | 8.8852 → 8.6769 | 9.1722 → 8.4348 |
| locked (lock_typical, lock_corners) | 1 → 1 | 1 → 1 | 1 → 1 |

### 4.2 Spur bench

The table below gives each run's balance runs, its worst spur and the
largest move of a single N. A single N's spur rests on which skew inside the
balance bound a run records, and near a cancellation of the pulses'
fundamental it reads far below the worst: two balanced runs 10 ps apart
differ by up to 4 dB (release 1.0), and the deck's own note gives 1 to 2 dB
of scatter with the ring's phase. The worst of a run moved by at most 2.8 dB.
The row reference_spur's worst went from −68.91 dBc (ss_hot) to −70.03 dBc
(ff_cold), and reference_spur_mismatch's from −66.23 to −65.01 dBc (sample
10), against −33 dBc.

| Run | Balance runs | Worst spur (dBc), N | Largest move of one N (dB) |
|---|---|---|---|
| tt | 10 → 9 | −70.43, 18 → −71.95, 18 | −2.60 (N = 14, −74.04 → −76.64) |
| ss_hot | 11 → 9 | −68.91, 15 → −70.22, 17 | −3.71 (N = 15, −68.91 → −72.62) |
| ff_cold | 10 → 9 | −70.27, 18 → −70.03, 14 | +3.60 (N = 14, −73.63 → −70.03) |
| tt sample 1 | 13 → 11 | −70.22, 18 → −70.21, 13 | +5.30 (N = 13, −75.51 → −70.21) |
| tt sample 2 | 15 → 14 | −74.36, 15 → −75.88, 14 | −11.60 (N = 10, −78.37 → −89.97) |
| tt sample 3 | 12 → 12 | −69.51, 18 → −69.32, 18 | −3.09 (N = 14, −72.42 → −75.51) |
| tt sample 4 | 12 → 12 | −68.52, 18 → −69.99, 15 | +3.54 (N = 13, −76.27 → −72.73) |
| tt sample 5 | 15 → 13 | −71.42, 18 → −71.04, 18 | −3.19 (N = 12, −72.27 → −75.45) |
| tt sample 6 | 17 → 11 | −67.88, 18 → −68.02, 17 | +1.87 (N = 17, −69.89 → −68.02) |
| tt sample 7 | 15 → 12 | −68.7, 17 → −65.86, 18 | +3.59 (N = 18, −69.45 → −65.86) |
| tt sample 8 | 15 → 11 | −68.13, 13 → −66.17, 16 | +3.06 (N = 16, −69.23 → −66.17) |
| tt sample 9 | 15 → 10 | −68.04, 18 → −68.6, 18 | +3.29 (N = 12, −72.71 → −69.42) |
| tt sample 10 | 14 → 13 | −66.23, 18 → −65.01, 18 | −3.01 (N = 13, −68.29 → −71.3) |

### 4.3 Model bench

The ring supply deck's K_vdd of each band moved by less than its own
standard error, which grew by 11 to 30% with the fewer cycles. The table
below gives K_vdd in MHz/V with that error, and the figures that rest on it
or on the decks now on KLU.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| K_vdd, the bands in the window (MHz/V) | band 4: −9.80 ± 0.17 → −9.86 ± 0.21; band 5: −6.27 ± 0.39 → −6.35 ± 0.51; band 6: −2.86 ± 0.61 → −2.69 ± 0.70 | band 6: −10.29 ± 0.56 → −10.46 ± 0.70; band 7: 0.30 ± 0.56 → 0.15 ± 0.69 | band 2: −4.05 ± 0.55 → −3.90 ± 0.61; band 3: −4.30 ± 1.59 → −4.42 ± 2.01 |
| sideband_model_dbc (dBc) | −40.08 → −39.99 | −40.50 → −40.59 | −42.67 → −42.76 |
| sideband_worst_model_dbc (dBc), row sideband_tones, at most −30 | −25.64 → −25.48 | −22.03 → −22.16 | −30.35 → −30.54 |
| sideband_worst_tone_mhz | 2.089 → 2.065 | 1.059 → 1.059 | 2.113 → 2.138 |
| jitter_ps (estimate) | 6.3687 → 6.3706 | 8.1627 → 8.1633 | 4.3689 → 4.3686 |
| phase_margin_deg | 59.0677 → 59.0677 | 57.6272 → 57.6271 | 60.1601 → 60.1588 |
| bandwidth_max_mhz | 2.21236 → 2.21236 | 1.86921 → 1.86921 | 2.28818 → 2.28860 |

The ISF deck, now on KLU, moved its DC term by 3.6% at tt (0.1086 to 0.1047)
and by under 0.5% at the other corners, and the jitter estimate by under
0.05%. The tuning curves moved by at most 0.008% (band 1 at ff_cold), and
with them the bandwidths and margins by at most 0.05% (N = 17 at ff_cold);
bandwidth_min_mhz and relock did not move.

### 4.4 Oscillator and divider_low benches

The oscillator's band frequencies moved by at most 0.041% (band 1 at the
window's top at ff_cold); range_low went from 279.86, 179.47 and 456.22 MHz
to 279.80, 179.44 and 456.12 MHz, accept_high from 1412.5, 973.77 and
2063.4 MHz to 1412.0, 973.52 and 2062.8 MHz, and the least overlaps by at
most 0.014 points. The divider_low runs still count no miscount and no
missed clk_out edge; the duty cycle moved by at most 0.006 points (47.8132
to 47.8073% at ff_cold, 125 °C) and the ring frequency, now over the second
half of a shorter run, by at most 0.05%.

### 4.5 Pump bench

The bench is new; its figures are those of section 3.1.

### 4.6 Pushing bench

The bench is new; its figures are those of section 3.7.

## 5. Tried and not kept

Each trial below moved a figure by more than its bench allows, weakened a
check, or saved nothing.

| Trial | Outcome | Run |
|---|---|---|
| Device bypass (`option bypass=1`) | 95.2 s against 94.7 s, 34,217 against 34,114 iterations | ring_supply deck standalone at tt, band 6, 915a928 |
| Charge deck without the ±0.1 ns skews, keeping ±0.4 ns | the largest gap from the two lines, which is at ±0.1 ns, would no longer be checked (0.031 fC at tt fell to 0.022 fC) | pump_gain on the charges of the reference run |
| Tuning deck with less than 24 ns of settling a level | 12 to 16 ns after a level step the frequency is still 1 to 5% off its settled value | tuning data of the reference run, bands 0, 3 and 7 |
| Oscillator runs with less than 20 cycles of settling | not tried: at 20 cycles the first five written cycles already lie within 0.09% of the last ten, and earlier cycles are not written | oscillator data of the reference run |
| Closed run stopped once 24 cycles lie within 80 ps, looked at every 0.05 µs | stops at 1.05, 1.45 and 0.85 µs, 0.15 µs before the old rule and 0.15 µs after the rule kept | the reference run's phase errors |
| Spur run with the ring's start cut from 10 to 5 ns (release 1.0) | the cycle's net charge at N = 18 and 60 ps went from +0.146 to −0.319 fC, against the 0.05 fC of a balanced cycle | standalone run at tt, d73e2cb |
| Spur gain deck with 20 ns bands (release 1.0) | no band reached 500 MHz inside the window at tt | standalone deck at tt, d73e2cb |
| clk_out gate's synchroniser of clocked inverters, 30 transistors, in place of the two kit flip-flops (56) | 7.5% less CPU on a 100 ns run of the tuning circuit in band 7 at tt (means of five runs, 25.1 against 27.1 s), every clk_out gate, wake, standby and divider_low row still met; but the window of locked's arrival that leaves the gate's enable between 20% and 80% of VDD widened from about 1e-21 s to about 2e-17 s at ss_hot, so the kit flip-flops stay | clock_gate at three corners, wake and standby at tt, divider_low at ss_hot and −40 °C, scratch bisections, commit ac4a24a |
| Decap fault aimed at a step bench of the vco (VREG after enable and after a band step) | the step bench's settling, overshoot and excursion all held with the decap's gates on VSS (the replica loop holds VREG's cycle mean); only VREG's ripple at the ring's rate grew, from 0.6 to about 100 mVpp, on which no limit is stated | step bench at three corners, clean and patched, commit eba5488 |
| Static pushing: the two copies at VDD − 25 mV and VDD + 25 mV throughout, no VREG path taken out | clean +15.97 MHz/V at ss_hot in band 7, at the limit, and +5.3 and +5.1 MHz/V at tt and ff_cold (−61.2 MHz/V with the fault at tt): at DC the foot's gate follows VDD fully and VREG moves 0.13 mV, paths that a 20 MHz tone does not see | `signoff sim` at each corner of a draft deck on 2ab376a, not committed |

## 6. Estimate

The CPU that the changed benches would take in a clean run is estimated
from the reference run, deck by deck: each deck's CPU seconds at
915a928, times its count after over its count before (time points, or
balance runs for the spur deck), times the ratio of section 3.6 where the
deck now takes KLU. For the loop deck and the oscillator the longer steps
take more Newton iterations a time point, so their ratio is that of the
iterations in the standalone runs of section 3.2 and 3.6 (loop: 4.28
against 4.44 a point; oscillator: 3.85 against 4.09). The table below gives
the estimate beside the CPU measured under load, which came out up to 1.6
times the work's cost (section 3).

| Bench | Before, 915a928 (CPU s) | After, estimated (CPU s) | After, measured under load (CPU s) | Counts before and after |
|---|---|---|---|---|
| loop, three corners | 3552.3 | 2395.3 (762.1, 940.1 and 693.1) | 3544.9 | closed run and probes 225,410 → 152,181 time points; charge 62,858 → 45,250; drift 173,683 → 134,816 |
| spur, three corners and ten samples | 2274.9 | 1367.1 | 2121.6 | 174 → 146 balance runs |
| model, three corners | 1525.4 | 1207.5 | 1377.0 | ring supply 26% fewer time points |
| oscillator, three corners | 840.3 | 575.5 | 638.4 | 74,232 → 57,360 time points a corner; 18.5% fewer iterations |
| divider_low, six runs | 563.5 | 350.0 | 426.4 | 90,084 → 68,203 time points |
| fault pump_ratio_bits_swapped | 1457.0 | 7.2 | 7.2 (2.3 to 2.5 s a corner) | the pump bench in place of the model bench |
| pump, new | | 6.7 | 6.7 | |
| fault ring_pmos_body_vdd | 318.4 | 56.0 | 110.9 (27.0 to 54.7 s a corner) | the pushing bench in place of the sideband bench; with the fault at tt, 13,872 time points of the sideband deck with every block on VCTRL against 2,851 of the pushing deck |
| pushing, new | | 57.4 | 113.6 | |
| all of the above | 10531.8 | 6022.7 | | |

The two pushing rows have no deck before them, so their estimates are the
CPU measured under load over 1.98, the ratio of the faulted sideband run at
tt to the reference run's (section 3.7). The changes thus save about 4,500
CPU seconds, 75 CPU minutes, against the 85 aimed at. From the reference's
13,444 s the whole `.ci/run` would come to about 8,940 s, 149 CPU minutes,
before this release's additions (about 10 to 15 minutes), so about 159 to
164 minutes with them, under the 170 allowed.
The next release's whole loop at N = 10 at every corner, at the cost of this
release's loop bench (about 12 to 16 CPU minutes a corner), would bring it
to about 200 minutes, so more must go before then. The largest parts left
are the loop bench (40 CPU minutes), the spur bench (23), the model bench
(20), the wake bench (10) and regulator_decap_open, which reruns the
regulator bench (about 290 s) and is a listed miss; the regulator step bench
of the design review (W13) is meant to catch it.

These figures are estimates. `.ci/run` was not run, nor `signoff run`, nor
any bench on a 2-core machine; every bench named above was run with
`signoff sim` at each of its corners (and the spur samples one at a time
through `benches/run.tcl`), with the vco extracted and the other cells as
schematics.

## 7. Run of this release

`.ci/run` of commit 4a1f6f2 ran on a clean clone with an empty HOME, under
`/usr/bin/time`, on the developers' machine (8 cores). It exited 0: SIGNOFF
OPEN for `didfabricpll.toml`, whose only failures, sideband_tones and the
decap fault, are on the pending list, and SIGNOFF PASS for `vco.toml`. It
took 13,952 CPU seconds, 232.5 CPU minutes (13,824 user and 128 system), and
51.7 minutes of wall time. The whole-sequence wake runs of `doc/wake.md`,
section 5, shared the machine: at tt for its first 19 minutes and at ss_hot
for the whole of it, so the machine ran up to ten simulations on its eight
cores. No run with nothing
else running was made in this release, and the row of 170 CPU minutes stands
on the pending list as ci_cpu.

The table below gives each bench's own CPU figure (`cpu_s`, summed over its
runs) in the reference run of section 1 and in this run, both on this
machine. The flow and reset commands print no figure.

| Bench | Reference run, 915a928 (CPU s) | This run, 4a1f6f2 (CPU s) |
|---|---|---|
| divider | 237.9 (3 runs) | 342.0 (3 runs) |
| divider_low | 563.5 (6 runs) | 420.8 (6 runs) |
| logic | 11.1 (1 run) | 28.6 (1 run) |
| loop | 3552.3 (3 runs) | 3806.9 (3 runs) |
| model | 1525.4 (3 runs) | 1575.3 (3 runs) |
| oscillator | 840.3 (3 runs) | 785.3 (3 runs) |
| regulator | 374.8 (3 runs) | 535.2 (3 runs) |
| sideband | 338.1 (3 runs) | 511.9 (3 runs) |
| spur | 2274.9 (13 runs) | 2220.4 (13 runs) |
| standby | 66.5 (1 run) | 131.0 (1 run) |
| wake | 626.9 (1 run) | 1396.0 (1 run) |
| fault band_search_wrong_way (logic) | 22.4 (1 run) | 85.3 (1 run) |
| fault pump_ratio_bits_swapped (model) | 1457.0 (3 runs) | not run |
| fault regulator_decap_open (regulator) | 189.4 (3 runs) | 294.1 (3 runs) |
| fault ring_pmos_body_vdd (sideband) | 318.4 (3 runs) | not run |
| clock_gate | not run | 162.1 (3 runs) |
| pump | not run | 6.8 (3 runs) |
| pushing | not run | 97.0 (3 runs) |
| fault pump_ratio_bits_swapped (pump) | not run | 6.5 (3 runs) |
| fault ring_pmos_body_vdd (pushing) | not run | 91.2 (3 runs) |

The benches that this release did not change in their decks (divider,
regulator apart from KLU, sideband) read 1.4 to 1.5 times their reference
figures, about the load's own effect seen in section 3; the oscillator,
spur and divider_low benches, cut by about 30 to 40% by their counts, read
0.75 to 0.98 of the reference. The clk_out gate's two kit flip-flops cost
about 23% of a deck of the vco and its buffer alone (a 100 ns run of the
tuning circuit in band 7 at tt, 21.2 against 16.3 CPU s with release 1.0's
buffer) and about 8% of the loop's deck (79 against 73 s), and the wake
bench gained its gate run. A run with nothing else running is the next step,
and the cheaper synchroniser of section 5 was not kept.
