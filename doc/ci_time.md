# CI time

## 1. Budget

`.ci/run` builds the netlists and the drawn vco, runs `make test`, then runs
`signoff run` on `signoff/didfabricpll.toml` and `signoff/vco.toml`. It must
end within 120 minutes on a machine that may have only 2 cores, and its CPU
total is aimed at about 150 minutes. The CI of commit 209d593 took 344 CPU
minutes and 80.0 minutes of wall time on 8 cores shared with other runs, so
its CPU times came out up to twice those of a quiet machine. The rows' own
runs took 286 of those minutes, of which the loop bench took 111 and the
spur bench with its ten mismatch samples 76.

## 2. Where the time goes

Loading the kit's device models costs each ngspice run about 2 s with the
start-up file that signoff gives ngspice (charge deck at tt: expansion
1.5 s, parsing 0.6 s), so the time goes into the transients themselves,
and mostly into evaluating the devices. The figures below are ngspice's own
accounting (`rusage all`) of one balance run of the spur deck at N = 18 and
a 60 ps skew (standalone run of the deck at tt, extracted vco, commit
d73e2cb, without that start-up file, which moved the charge of a run by
0.013 fC and takes the model expansion from 12.5 to 1.5 s).

| Part of the run | Time points | Newton iterations | Seconds |
|---|---|---|---|
| Operating point | | | 1.1 |
| Transient, 0 to 30 ns | 569 (428 accepted) | 2817 | 14.6 |
| of which device evaluation | | | 11.1 |
| of which the first 10.5 ns, the ring's start | 185 (142 accepted) | 896 | 4.3 |

Each run of the spur bench's balance search therefore costs about 17 s of
CPU on a quiet machine, and the search needs one run for each N at best. At
tt it took 10 runs (241.5 CPU seconds for the bench, 49.6 of them the gain
deck; `signoff sim` of the spur bench at tt, commit d73e2cb), and over the
ten mismatch samples of an earlier `signoff sim` of the same bench it took
11 to 19 runs a sample, 161 at tt and the samples together.

## 3. Changes made

The table below gives each change with its CPU time or its count of time
points before and after, at one corner. CPU times were taken with up to 12
processes on 8 cores, so they compare only within a row run under the same
load; the counts of time points and iterations do not depend on the load.

| Deck | Change | Before | After | Run |
|---|---|---|---|---|
| charge (loop bench) | 10 ps steps only across the pump pulses, held by a 16 ps breakpoint grid (steps of 0.1 to 8.5 ps there), 22 ps between them; only the written vectors saved | 29,236 time points, 99,297 iterations, 536 s | 21,420 time points, 84,889 iterations, 299 s | standalone deck at tt, band 5, VCTRL 1.2203 V, extracted vco, commit d73e2cb against 9180f43 |
| drift (loop bench) | only the written vectors saved | 72.0 s, 346 MB | 66.2 s, 205 MB, the same data to the bit | standalone deck at tt over 0.4 us, commit d73e2cb against 9180f43 |
| spur_gain (spur bench) | step limit 40 ps in place of 30 ps | 11,062 time points, 49.3 s | 8,646 time points, 34.7 s | `signoff sim` of the spur bench at tt, commit d73e2cb, against the new deck in the same run folder |

The charge deck's figures, which the model of the loop's phase step takes,
moved by a small fraction of their size. They are given below (standalone
runs as above, extracted vco).

| Figure | 10 ps throughout (d73e2cb) | Grid (9180f43) |
|---|---|---|
| Charge per cycle at skews 0, 0.1, 0.4, 1, −0.1, −0.4, −1 ns (fC) | −0.4385, 0.3926, 2.7967, 7.6417, −1.2107, −3.6106, −8.4511 | −0.4454, 0.3863, 2.7974, 7.6256, −1.2211, −3.6294, −8.4650 |
| Up and down pump current (uA) | 8.0851, 7.9970 | 8.0799, 8.0073 |
| Offset charge (fC) | −0.4385 | −0.4454 |
| PFD onset and pump overlap (ns) | 0.4217, 0.4884 | 0.4193, 0.4846 |

The spur gain deck's ring gain moved by at most 2.3% (N = 15) and the band
chosen for each N not at all. With the same balance runs the spur of an N
moved by at most 0.21 dB and the worst, at N = 18, from −70.37 to −70.43 dBc,
against the specification's −33 dBc.

## 4. Tried and not kept

Each trial below moved a figure by more than its bench allows, or saved
nothing.

| Trial | Outcome | Run |
|---|---|---|
| Spur balance search: first correction from a 4.5 uA pump in place of a 60 ps probe, each N started from the previous skew scaled by 1/N | 13 runs in place of 10 at tt (287.9 against 241.5 CPU s); the spur of N = 11 went from −76.76 to −72.73 dBc and the worst from −70.37 to −70.79 dBc | standalone run of the bench at tt with signoff's ngspice start-up file, commit d73e2cb with the change |
| Spur run with the ring's start cut from 10 to 5 ns | the cycle's net charge at N = 18 and 60 ps went from +0.146 to −0.319 fC, against the 0.05 fC of a balanced cycle | standalone single run at tt without signoff's start-up file, commit d73e2cb |
| Spur run with KLU | transient 16.5 s against 17.8 s; the cycle's net charge went from +0.146 to +0.278 fC | the same |
| Spur gain deck with 20 ns bands | no band reached 500 MHz inside the window at tt | standalone deck at tt, commit d73e2cb |

The spur of a single N depends on which skew inside the balance bound the
search records: two balanced runs of the same pump, 10 ps apart, differ by
up to 4 dB. Any change to the search's path therefore moves the figures of
single N by several dB, while the bench is held to about 0.3 dB, so the
search, its 30 ns runs and their 10 ns start stay as they were. The ten
mismatch samples, which take 10 to 19 runs each, remain the bench's cost.

## 5. Estimate

From the table of section 3, the changes save about 15% of the charge deck
at each of the loop bench's three corners (by its Newton iterations, about
60 to 80 CPU seconds a corner on a quiet machine), about 8% of the drift deck
(about 20 s a corner) and about 22% of the spur gain deck at each of the
spur bench's 13 runs (about 12 s each), in all about 7 CPU minutes on a
quiet machine and up to twice that under CI's load. The charge deck's
10 ps steps of commit d73e2cb had added about as much, so the estimate for
a whole `.ci/run` stays near the 344 CPU minutes of 209d593, well above the
150 minutes aimed at. A 2-core machine was not tried, and `.ci/run` was not
run.
