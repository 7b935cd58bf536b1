# Phase-domain model

## 1. Design

The model in `model/` predicts the loop's bandwidth, phase margin, lock
transient, relock time, jitter and supply sideband from named block figures of
one corner (`model/parameters.py`, class `Corner`). The model bench
(`python3 -m model.bench model`, section 8) fills a Corner from block
simulations at that corner and runs the model on it. The loop bench
(`python3 -m model.bench loop`, section 12) runs the whole transistor loop,
fills a `LoopBlocks` from block simulations at the loop's band and N, and
compares the model's lock transient with the transistors'. The model never takes the
response of the whole transistor loop that it is compared with. SI units
are used throughout, with frequencies in Hz. The phase error e of a
reference cycle is the feedback edge time less the reference edge time, in
seconds, positive when the feedback lags. Every function returns numbers and
raises ModelError on a missing or garbled figure.

The figures that the model reads are listed below.

| Figure | Use |
|---|---|
| Band tuning curves, clk_out f against VCTRL | lock voltage, K = df/dVCTRL at lock, nonlinear f(V) in the cycle simulation |
| Pump up and down currents per N at mid-window, and their tracking of VCTRL | pump gain at the lock voltage, each side on its own |
| Filter R, C1, C2 per r_select setting, setting per N | Z(s), resistor noise |
| VCTRL→VREG response | dc gain, pole and excess delay |
| VDD→VREG response, and VDD→VCTRL where it is not already in it | supply ripple on VREG |
| Loop delay | ring output edge to pump current through buffer, divider and PFD |
| Regulator wake, precharge time, DAC step, lock window | relock |
| Buffer delay sensitivity | output term of the sideband |
| Ring's direct supply gain K_vdd per band | band decoder's term of the sideband |
| Noise sources by kind | jitter |

The entry points are given below.

| Function | Returns |
|---|---|
| `loop.sweep(corner)` | least and largest bandwidth, least phase margin, a row per N, band and pump side |
| `cycles.simulate(loop.setting(corner, N, band), cycles, phase_error_s, vctrl_v=...)` | phase error, VCTRL and clk_out frequency per reference cycle |
| `cycles.phase_step(blocks, cycles, phase_error_s, frequency_error_hz, reference_start_s)` | the loop bench's start from a LoopBlocks, as `cycles.simulate` gives it |
| `cycles.agreement(model_time, model_error, time, error)` | settling, peak and overshoot gaps and model_error_pct |
| `relock.relock(corner)`, `relock.supply_step_relock(corner)` | relock_us, the worst case and every case |
| `noise.jitter(corner)` | total rms jitter and a table by source |
| `noise.ring_phase_noise(nodes, frequency)` | the ring's vco_phase source from its ISF and node noise (`noise.Node`) |
| `sideband.sideband(corner)` | worst tone and its sideband, and the sideband at 20 MHz |


The figures in the sections below are those of release 0.2, on the
schematic with its estimated wire loads (CI's `signoff run` of commit
15c9ab3, unless a section names another run). In release 0.3 every block
deck runs on the drawn vco's extraction, and device noise, device figures
and the stand-alone rings come from a renamed copy of the vco's schematic (`tools/schematic_twin.tcl`); the
model's figures of release 0.3 are in the README, Section 4, and were not
written into this document's tables.
## 2. Sampled loop

The filter seen by the pump, the regulator and the continuous loop gain are

    Z(s)   = (1 + sRC1) / (s(C1 + C2)(1 + sRC1C2/(C1 + C2)))          (1)
    H(s)   = e^(−sτr) / (1 + s/ωp)                                     (2)
    Lc(s)  = I·K·Z(s)·H(s)·e^(−sτ) / (N·s)                             (3)

where H is the measured VCTRL→VREG response divided by its lowest-frequency
value and fitted over the points where it is above 0.5, and τ includes τr.
The phase detector and pump deliver a charge I·e_k at each reference edge,
so the exact loop gain is the modified z-transform of the impulse response
w(t) = L⁻¹{Z·H/s},

    L(z) = (I·K·T/N)·Σ_k w(kT − τ)·z^(−k) = Σ_m Lc(jω + j·2πm/T)      (4)

It is computed in closed form from a state-space model of Z·H/s, with
τ = lT − δ and 0 < δ ≤ T,

    L(z) = (I·K·T/N)·z^(1−l)·C·(zI − e^(AT))⁻¹·e^(Aδ)·B                (5)

The bandwidth is the first frequency below f_ref/2 where |L| = 1, and the
phase margin is 180° plus the phase of L there. The sweep covers N = 10 to
18. At each N it takes every band whose measured curve reaches N·f_ref with
VCTRL between taps 5 and 12, uses K at that band's lock voltage, and takes the
up and the down current each as I, because the active side sets the gain of
a mismatched pump.

The pump's unit reference follows VCTRL (section 10), so every N and both
sides scale alike, and I is taken at the band's lock voltage V,

    I(N, V) = I(N, V_mid)·r(V)                                         (6)

where I(N, V_mid) is the pump deck's current at mid-window and r(V) its
measured ratio over five levels from tap 5 to tap 12, linear between them. It returns the least and largest bandwidth, the least
margin and a row for each case.

## 3. Cycle simulation

Between events the pump current i is constant. The filter and the
regulator's pole are then integrated exactly through the modes of

    C1·dV1/dt = (VCTRL − V1)/R
    C2·dVCTRL/dt = i − (VCTRL − V1)/R                                  (6)
    dV_reg/dt = ωp·(VCTRL − V_reg)

where V_reg is VREG referred to VCTRL. clk_out phase in cycles is
∫ f(V_reg) dt on the band's curve, integrated by 8-point Gauss-Legendre over
pieces of T/8. Feedback edge k is the time at which the phase reaches k·N.
The tri-state detector sets UP on a reference edge and DOWN on a feedback
edge and clears both when both are set. The pump follows after τ with +I_up
or −I_down, so a pulse is as wide as the phase error and cycle slips are
handled as the detector does. An optional reset time keeps both sides on and
gives the static error t_reset·(I_down − I_up)/I_up. The trajectory counts
edges from the start, so after a slip of m cycles e_k settles at m·T. The
detector's pulses then show the error to the nearest reference edge,
e_k − T·round(e_k/T), and lock detection uses that.

The run starts at rest at the preset VCTRL, with feedback edge 0 where the
free-running ring puts it. In its linear region it agrees with the exact
sampled step response e_k = e_0 − Σ_(j<k) h[k−j]·e_j to 0.5% of the step
in the model's tests.

Two effects that the loop bench's transistors show are optional inputs. The
pump's net charge at zero skew, Q0, can be given in place of
(I_up − I_down)·t_reset, and is then delivered while both sides are on, so
the loop settles at the static error −Q0/I_up (Q0 < 0) or −Q0/I_down. A drift
Δf(t), a clk_out frequency that depends on time alone, can be added to the
tuning curve,

    f = f_band(V_reg) + Δf(t)                                          (6a)

and its integral, taken exactly for a drift that is linear between its
points, adds to the phase.

Two trajectories are compared by three figures: the settling time to 100 ps
(the last crossing interpolated in log|e|, from the first sample), the peak
|e|, and the overshoot, the largest excursion opposite in sign to the first
error. Each gap is relative to the reference trajectory's own figure, the
overshoot's to the reference's overshoot or to 100 ps where that is larger,
since an overshoot under the settling threshold is part of the settled error.
A model that settles 20% later or overshoots 20% more thus shows a 20% gap.
model_error_pct is the largest of the three gaps. The reference must settle
inside its run, and the two must start on the same side, or the comparison
fails.

## 4. Relock

Band and DAC code are kept through standby. The relock time is

    t = 2T + ⌈max(t_wake, t_precharge)/T⌉·T + T + (k + 16)·T            (7)

for the synchroniser, the wake with precharge in parallel, the divider's
first cycle, and lock detect on the reference edge after 16 consecutive
cycles with an error to the nearest reference edge under 1 ns (the
detector's window flag) starting at cycle k. The
cycle simulation starts at V_lock ± one DAC step with
e_0 = T·(N·f_ref/f(V_lock ± ΔV) − 1), at every N and band in the window, and
the worst case is returned. This case, with capture and wake at the corner's
own supply, is the relock row. The supply-step case reloads a code captured
at 1.89 V at 1.71 V, so ΔV = V_lock·(1.71/1.89 − 1), which is −117 mV at
1.23 V. It is reported on its own as relock_supply_step_us.

## 5. Jitter

The jitter is an estimate from simulated sensitivities and device noise. A
source injected after the detector with open-loop clk_out phase PSD S_x
reaches the output as

    S_out = |1 − X|²·S_x(f) + |X|²·Σ_(m≠0) S_x(|f − m·f_ref|),  X = Lc/(1 + L)   (8)

which is S_x/|1 + L|² well inside the bandwidth. The second term is the
source's phase near the multiples of f_ref, which the detector samples down.
The open-loop PSDs of the sources are listed below.

| Kind | S_x |
|---|---|
| vco_phase | S_vco |
| regulator_voltage | (K_vreg/f)²·S_vreg, with K_vreg = K/(VREG/VCTRL at dc) |
| control_voltage | abs(K·H·C1/(C1 + C2 + sRC1C2)/f)²·S_v |
| pump_current | abs(K·H·Z/f)²·S_i |
| reference_phase | N²·abs(X)²·S_ref at the output, taken as already sampled |

The control_voltage source is the noise in series with the filter resistor.
When the corner gives none, the model adds the resistor's own 4kTR. The bench
gives the filter's measured series noise, which holds the resistor and its
switches, and the model then adds nothing.

The rms jitter is √(∫ S_out df)/(2π·f0) from 10 kHz to 25 MHz at N = 18. The
sources add in power, and the worst band at 900 MHz is reported. A source
beyond its last point follows the slope of its last decade, and never rises.
The ring's PSD follows from the impulse sensitivity function of Hajimiri and
Lee. Γ = q_max·Δφ/Δq comes from 20 to 50 evenly spaced charge kicks over one
period. For each node with white current noise S_w and flicker corner f_c,

    S_vco(f) = Σ_nodes (Γrms²·S_w + Γdc²·S_w·f_c/f) / (q_max²·(2πf)²)    (9)

with L(f) = S_vco/2, and a 1/f³ corner at f_c·Γdc²/Γrms². The ring's noise
changes over its cycle, so S_w(x) and f_c(x) may be given at each point x of
the ISF. Hajimiri and Lee's effective ISF Γ·α, with α² the noise over a
reference level, then turns Eq. (9) into

    Γrms²·S_w → mean(Γ²·S_w),   Γdc²·S_w·f_c → mean(Γ·√(S_w·f_c))²      (9a)

The pump's noise reaches the filter only while a pulse is on, a share d of
each cycle. Its cycle average is Σ_k c_k²·S_i(|f − k·f_ref|) with
c_k = d·sinc(k·d), which is d²·S_i(f) for noise slower than a cycle and d·S_i
for noise white far beyond the pulse.

## 6. Supply sideband

The supply sideband follows Park's narrowband phase modulation, Eq. (2) and
(7). A supply tone A at f_m puts v_reg = A·H_sup + A·H_ctrl·H_cv on VREG.
Here H_sup is VDD→VREG, and the second term, VDD→VCTRL times VCTRL→VREG, is
added only when VDD→VCTRL is given. The bench measures VDD→VREG with VCTRL
on the filter and pump as in lock, so H_sup already holds the path through
VCTRL, and the bench leaves VDD→VCTRL out so that it is not counted twice.
VDD also moves the ring's frequency directly, through the band decoder, by
K_vdd per volt (section 6.1). Then

    β = (K_vreg·v_reg + K_vdd·A)/(j·f_m)·(1 − Lc/(1 + L)) − 2π·f0·s_buf·A    (10)
    sideband = 20·log10(abs(β)/2) dBc                                       (11)

where K_vreg = K/(VREG/VCTRL at dc) and s_buf > 0 means that the buffer's
delay rises with VDD. The sum of the three terms' magnitudes is returned
beside it as a bound. Tones from 1 to 100 MHz are swept inside the measured
range of each response. The worst tone and the figure at 20 MHz (A = 25 mV)
are returned, worst over the bands that hold 900 MHz inside the window.

### 6.1 Band decoder path

The ring's VDD reaches its frequency directly, beside the path through VREG.
The band decoder's kit cells run from VDD and hold the gates of the unit
switches that band 0 to 6 switch in at VDD, so a higher VDD lowers the
switches' on-resistance, couples more of each unit to its node and slows the
ring, while VREG, which rises with VDD, speeds it. Band 7 switches no unit in.
The model takes the direct path as one gain per band, K_vdd in Hz of clk_out
per volt of VDD with VREG's share taken out (`Corner.ring_supply_hz_per_v`,
negative when the ring slows), and adds its phasor K_vdd·A/(j·f_m) to the VREG
term before the loop's error transfer (Eq. (10)). A corner without K_vdd for a
band that holds 900 MHz in the window is refused.

The deck `benches/model/ring_supply.sp` runs the drawn vco with its own
regulator, the output buffer and its loads, and every block on VCTRL as in the
regulator deck, with VCTRL's DC level set through 1 MΩ at the VCTRL that gives
900 MHz in the band. The band bits and enable come from the stepped VDD
through 1 kΩ. VDD rests 25 mV low for 40 ns and then steps by 50 mV every 25
ns, over two whole periods, and the deck writes clk_out, VDD, VREG and VCTRL
at 22 ps steps. `measure.model_blocks.ring_supply_gain` takes each clk_out
cycle (edges at half the instantaneous VDD) that starts 5 ns or more after a
step and ends before the next, and its VDD and VREG averaged over the cycle.
It fits the frequency less K_vreg·VREG with a quadratic drift in time, which
takes the band bank's slow creep out, and a term in VDD, whose coefficient is
K_vdd. K_vreg is df/dVREG of the tuning deck's three levels in that band at
that VCTRL. As a check the frequency is also fitted with terms in both VDD and
VREG, which gives VREG's gain from the run itself; the bench prints both, with
the standard error of K_vdd. The deck runs once for each band that holds 900
MHz inside the window.

The decoder's cells are size-1 gates whose output PMOS, a few kilohms, drive
three switch gates of 2 to 7 um each and their wiring, some tens of
femtofarads: by that estimate a time constant near 0.1 ns and a pole near 1
GHz or above. The switches' own on-resistance times their units is near 18 ps
(section 1 of 'Ring oscillator and band bank'). The path therefore follows VDD
without delay from 1 to 100 MHz, and the model takes K_vdd as a constant. The
foot driver's supply, also taken from VDD, is filtered with a corner near 0.3
MHz and read below the floor at 20 MHz ('Ring oscillator and band bank',
Section 4.2); the deck's cycles lie 5 to 25 ns after each step, where that
filter has moved by under 5% of a step. As a check, scratch copies of the deck
(outside the repository, drawn vco, tt, band 5 at VCTRL = 1.1181 V, commit
6468ca9) put a 25 mV sine on VDD instead of the steps and fit the frequency
modulation of the ring's output osc, less K_vreg times VREG's tone, against
VDD's tone. The table below gives K_vdd from those tone runs beside the step
deck's figure in the model bench's run at tt (commit 6468ca9), which is −6.27
MHz/V with a standard error of 0.39 MHz/V. The phase is that of K_vdd against
VDD's tone; 180 degrees is a plain negative gain.

| Tone (MHz) | Tone periods fitted | K_vdd (MHz/V) | Phase (deg) | VREG/VDD (dB) | VREG term over direct term (dB) |
|---|---|---|---|---|---|
| 2 | 2 | 7.12 | −167 | −44.9 | 3.6 |
| 5 | 2 | 6.78 | −178 | −42.1 | 6.8 |
| 20 | 2 | 6.27 | 180 | −38.2 | 11.3 |
| 100 | 6 | 6.94 | 170 | −36.9 | 11.7 |
| step deck | | 6.27 | 180 | | |

The magnitude stays within 14% of the step deck's figure and the phase within
13 degrees. The direct term lies 4 to 12 dB under the VREG term in these runs,
so a few degrees of error in the VREG term, whose phasor is taken out, move
K_vdd by about a megahertz per volt, and the spread lies within that reach.
Each run fits a quadratic drift beside the tone. Runs of a single tone period
at 2 and 5 MHz gave K_vdd from −3 to −15 MHz/V as the order of the drift fit
went from none to five, since the creep of the band bank's floating units
after the ring starts (0.1 to 0.4% over microseconds, drift deck of section
12) is larger than the tone's modulation there; they are no check. The 5 MHz
run of two periods moves by under 15% from a second- to a fifth-order drift,
and the 20 MHz run by under 10% from a first- to a fifth-order drift. The 2
MHz run of two periods gives 5.1 to 7.0 MHz/V over the same orders. The
transistor path decks of release 0.2 ('Ring oscillator and band bank',
Sections 4.2 and 4.6), with the tone on the decoder's group alone, read −29.9
dBc at 2 MHz and −49.9 dBc at 20 MHz, a fall of 20 dB a decade as a constant
gain gives. The model keeps K_vdd a constant.

The model bench measures K_vdd in every band that holds 900 MHz inside the
window, as given below (bench `model`, commit 6468ca9, the vco extracted and
the other blocks schematic; K_vdd from those decks, the sideband model).
K_vreg is the tuning deck's df/dVREG, beside which is the model's own
K/(VREG/VCTRL at dc) of its VREG term; VREG moves by about 1% of a VDD step in
the deck. The error is the fit's standard error, and the last column is K_vdd
from the check that fits VREG's gain from the run as well, with that gain.

| Corner | Band | VCTRL (V) | K_vreg, tuning (MHz/V) | K/dc gain (MHz/V) | ΔVREG/ΔVDD | Δf/ΔVDD (MHz/V) | K_vdd (MHz/V) | Error (MHz/V) | Check, K_vdd at its own K_vreg (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 1.218 | 1583 | 1494 | 0.0111 | 7.75 | −9.80 | 0.17 | −9.87 at 1590 |
| tt | 5 | 1.118 | 1881 | 1779 | 0.0106 | 13.73 | −6.27 | 0.39 | −6.11 at 1866 |
| tt | 6 | 1.035 | 2227 | 2108 | 0.0104 | 20.23 | −2.86 | 0.61 | −1.76 at 2121 |
| ss_hot | 6 | 1.172 | 1619 | 1528 | 0.0101 | 6.04 | −10.29 | 0.56 | −9.64 at 1554 |
| ss_hot | 7 | 1.072 | 1897 | 1786 | 0.0109 | 21.07 | 0.30 | 0.56 | 1.98 at 1743 |
| ff_cold | 2 | 1.233 | 1540 | 1463 | 0.0109 | 12.68 | −4.05 | 0.55 | −5.13 at 1639 |
| ff_cold | 3 | 1.134 | 1856 | 1768 | 0.0105 | 15.27 | −4.30 | 1.59 | 1.02 at 1352 |

K_vdd grows with the units that a band switches in (three in band 4, two in
band 5, one in band 6) and is zero within its error in band 7, which switches
none. It is smaller at ff_cold, likely because the switches' overdrive is
larger there. The VREG path takes 16 to 23 MHz/V of the step's Δf, so an error
of 1% in K_vreg moves K_vdd by 0.16 to 0.23 MHz/V; the model's K/dc gain lies
5 to 6% under the tuning deck's slope, and with it K_vdd would read about 1.1
MHz/V smaller in magnitude. The per-cycle frequency at 22 ps steps scatters by
about 0.05% at ff_cold, twice as much as at tt, and band 3 there, with an
error of 1.6 MHz/V, is the least sure figure. The deck takes 232 to 482 s of
CPU a corner in these runs (two or three bands), on a machine shared with
other runs.

The model's sideband figures of the same runs are given below, beside those of
CI's `signoff run` of commit 209d593, whose circuits are the same and whose
model had no decoder term. The rows of the model bench (bandwidth, phase
margin, relock and jitter) agree with that run's to its three printed digits
at every corner, and at tt with those of the same bench on commit e4ad6e8,
before the decoder's deck, to all six printed digits.

| Corner | At 20 MHz, without (dBc) | At 20 MHz, with (dBc) | Worst tone, without (dBc at MHz) | Worst tone, with (dBc at MHz) | Band of the worst tone, with |
|---|---|---|---|---|---|
| tt | −38.6 | −40.1 | −23.2 at 1.86 | −25.6 at 2.09 | 6 |
| ss_hot | −40.7 | −40.5 | −22.3 at 1.06 | −22.0 at 1.06 | 7 |
| ff_cold | −39.9 | −42.7 | −24.8 at 1.32 | −30.3 at 2.11 | 3 |

The worst tone lies in the band with the least decoder term: band 6 at tt,
band 7 at ss_hot, where no unit is switched in and the figure barely moves,
and band 3 at ff_cold. In the bands with two or more units the decoder's term
is as large as the VREG term or larger below 5 MHz (band 4 at tt, band 6 at
ss_hot), and the two cancel to 12 to 21 dB under either.

The open-loop sideband of band 5 at tt is compared below with the transistor
path decks of 'Ring oscillator and band bank', Section 4.6. Those decks ran on
the schematic of commit 04e3723 (release 0.2, estimated wire loads and the
ring's earlier sizes), not on the drawn vco, with a 50 mVpp tone on every
group of the circuit. Beside them are the model of the bench run above (commit
6468ca9, open loop, band 5), the same model without its decoder term (as the
model of commit e4ad6e8 had it), the decoder's term alone, and the scratch
tone decks of this section on the drawn vco (commit 6468ca9, clk_out edges,
open loop).

| Tone (MHz) | Path decks, schematic of 04e3723 (dBc) | Model, open loop (dBc) | Model without the decoder term (dBc) | Decoder term alone (dBc) | Tone decks, drawn vco (dBc) | Model, closed loop (dBc) |
|---|---|---|---|---|---|---|
| 1 | −30.6 | −28.4 | −18.7 | −22.1 | | −33.3 |
| 2 | −31.8 | −32.7 | −24.2 | −28.1 | −32.7 | −32.4 |
| 5 | −35.5 | −37.2 | −30.8 | −36.1 | −33.1 | −35.1 |
| 20 | −43.4 | −44.9 | −40.4 | −48.1 | −39.4 | −44.7 |
| 100 | −54.1 | −56.7 | −54.3 | −62.1 | −52.4 | −56.7 |

Against the schematic path decks the model's open loop now lies within 2.6 dB
from 1 to 100 MHz, where it read 11.9 dB above them at 1 MHz and 7.6 dB at 2
MHz without the decoder's term. The decoder's term alone, −28.1 dBc at 2 MHz,
compares with the −29.9 dBc that the decoder's path read alone there on that
schematic. Against the drawn vco the model agrees within 0.1 dB at 2 MHz and
reads low by 4.1 dB at 5 MHz, 5.5 dB at 20 MHz and 4.3 dB at 100 MHz. The
model's VDD→VREG comes from the regulator deck, which runs the vco's schematic
twin. At 2 MHz it gives −45.1 dB, where the drawn vco's tone deck carries
−44.9 dB on VREG, but at 5 MHz −43.7 against −42.1 dB and at 20 MHz −41.3 dB
at 6 degrees against −38.2 dB at 16 degrees, a gap that grows with frequency
as a capacitive coupling would. With the tuning deck's K_vreg, 6% above the
model's K/dc gain, the model's VREG term lies 3.6 dB under the tone deck's at
20 MHz. The regulator bench on the drawn vco gives a supply rejection of −37.0
dB at 20 MHz at its worse tap (CI's run of commit 209d593), which also lies
above the model deck's figure, so the drawn vco's wiring, which the schematic
twin lacks, is the likely cause; a tone deck on the schematic twin stopped on
a model error of the regulator's MOS capacitor and gave no figure. The
decoder's term itself agrees with the tone decks (table above), so the gap
lies in the VREG path and not in the decoder's term; it is on the open list.
Without the decoder's term the model happened to lie 1.0 dB under the drawn
vco at 20 MHz, since the missing term and the low VREG term offset each other.

## 7. Assumptions

- The pump charge is an impulse at the reference edge plus τ in the linear
  loop. Pulses are of finite width in the cycle simulation.
- K is taken from the tuning curve measured through the regulator, so it
  holds the regulator's dc gain. The regulator's dynamics are one pole and an
  excess delay, fitted where its normalised gain is 0.5 or more.
- The loop delay and the regulator's excess delay act before the tuning
  nonlinearity, so they are lumped into one delay.
- Tuning curves are a monotone cubic through the measured points and are
  continued by their end slopes beyond them.
- Noise sources are uncorrelated. The pump's current noise is averaged over a
  cycle, and the reference's PSD is that of its sampled edges.
- The ISF and node noise are those of ring node b in the band that holds
  900 MHz nearest mid-window. Nodes a and c are taken to be alike, and the
  other bands to share the same ring noise.
- The reference path is not simulated. Each edge through the divider's
  retiming stage and the PFD's input is taken to carry 100 fs rms of white
  jitter.
- Supply ripple is small, so the modulation is narrowband (β ≪ 1).

## 8. Model bench

The model bench is a command bench (`python3 -m model.bench model`) that
takes every block of the macro as schematic at the corner. It runs the decks
of `benches/model` one ngspice at a time in the run folder, fills a Corner
from them and runs the model. Each figure is printed as it is measured, and a
failed simulation, measure or model step ends the run with exit status 1. A
small-signal deck (ladder, pump, filter, regulator, ring noise) also fails
when ngspice had to stand a transient operating point in for the DC one. The
regulator deck puts 1 pS from every node to ground and starts VCTRL and VREG
at the operating VCTRL, since its .noise operating point, whose devices carry
their inner drain and source nodes, otherwise settled at ss_hot with the ring
off its metastable point. It prints the pass device's current after each of
its analyses, and the bench fails when one differs from the plain operating
point's by more than 1% or when VREG lies more than 50 mV from VCTRL. The
bench sets one BLAS thread before NumPy loads. The decks and what the Corner
takes from each are listed below.

| Deck | Circuit | Figures |
|---|---|---|
| ladder | ladder_dac, bias | taps 5, 9 and 12, DAC step |
| tuning | vco, output_buffer, bias, C2 | f(VCTRL) of each band at taps 5, 8.5 and 12 |
| pump | charge_pump, bias | up and down current per N at mid-window, off current, both at N = 10 and 18 at five levels from tap 5 to tap 12, output noise at N = 18 with both sides on |
| filter | loop_filter alone and with every block on VCTRL | R, C1, C2 per setting (C2 as the loop sees it) fitted from 10 kHz to 5 MHz, series noise of setting 3 |
| ring_load, regulator | vco and buffer; then every block on VCTRL as in lock | VCTRL→VREG and VDD→VREG, regulator and bias noise at VREG |
| delay | pfd, charge_pump, loop_filter, bias | PFD onset, pulse width in lock, pulse currents |
| isf, ring_noise | vco, buffer; ring held at 12 points of its cycle | ISF from 30 kicks of 2 fC, q_max, node noise at each point |
| ring_supply | vco, buffer and every block on VCTRL as in lock, VDD stepping, once a band that holds 900 MHz in the window | K_vdd of the band, VREG's path taken out |
| clock_path, buffer | output_buffer, divider, a kit flip-flop | buffer delay, divider latency, buffer delay sensitivity |
| wake | bias, vco, ladder_dac, loop_filter | regulator wake and precharge of one DAC step |

The loop delay is the PFD onset plus the buffer delay and the divider
latency, from a ring edge to the pump current. VDD→VREG is measured with
VCTRL on the filter and pump as in lock, so it holds the path through VCTRL,
and the Corner's VDD→VCTRL is left empty. The node noise at each of the 12
points is reduced to a white level (its mean from half to three times the
carrier) and a flicker coefficient (the median of (S − S_w)·f from 10 kHz to
25 MHz), which Eq. (9a) takes at the ISF's points. The pump's noise is
averaged over the cycle with the measured pulse share (section 5).

Besides the rows' figures (bandwidth_min_mhz, bandwidth_max_mhz,
phase_margin_deg, relock_us, jitter_ps) the bench prints bandwidth_nN_min_mhz,
bandwidth_nN_max_mhz and phase_margin_nN_deg for each N, the N and band of the
least margin, relock_supply_step_us, jitter_SOURCE_ps for each source,
sideband_model_dbc at 20 MHz, sideband_worst_model_dbc and
sideband_worst_tone_mhz, ring_supply_bandB_mhz_per_v (K_vdd) with its
figures for each band B that holds 900 MHz in the window, and cpu_s. It
leaves model_loop.csv (every N, band and pump side), model_phase_noise.csv
(closed-loop L(f) by source), model_tuning.csv and model_sideband.csv (each
band's sideband over tone frequency, closed and open loop, and each term
open loop) in its run folder. `make plots` runs the bench at the three
corners and draws `doc/plots` from those tables with `tools/model_plots.py`.

## 9. Results at the corners

The figures below are model figures on schematic block benches (bench
`model` in CI's `signoff run` of commit 15c9ab3, pump input diode of 15
units, every mend of the blocks on VCTRL and the regulator deck's checked
operating point). Each bandwidth and margin is taken over N = 10 to 18,
every band that holds N·50 MHz inside the window and each pump side.

| Corner | Bandwidth (MHz) | Least margin (°) | At N, band | Relock (µs) | At N | Supply step relock (µs) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.26 to 1.95 | 60.5 | 17, 6 | 1.36 | 10 | 1.70 | 226 |
| ss_hot | 1.12 to 1.64 | 59.4 | 10, 5 | 1.68 | 10 | 2.32 | 206 |
| ff_cold | 1.38 to 2.15 | 60.3 | 12, 0 | 1.14 | 12 | 1.34 | 270 |

The CPU is that of the decks and the model together (cpu_s), in a CI run
with up to eight processes at once. The rows ask for 1.0 to 3.5 MHz with at
least 50° at every N, and relock within 5 µs. The wake takes 0.16 to
0.22 µs of the relock. The supply-step case, a code captured at 1.89 V and
reloaded at 1.71 V, precharges VCTRL 99 to 114 mV low and relocks within
2.32 µs. Bandwidth and margin at each N are given below as least to largest
bandwidth in MHz and least margin in degrees. The same bench on commit
9cf7b84, before the blocks on VCTRL were mended and the regulator deck's
operating point was checked, gave 1.17 to 2.19 MHz and at least 56.0°.

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 10 | 1.26 to 1.81, 60.6 | 1.12 to 1.61, 59.4 | 1.64 to 2.00, 60.9 |
| 11 | 1.50 to 1.81, 60.6 | 1.34 to 1.60, 59.4 | 1.62 to 1.99, 60.9 |
| 12 | 1.28 to 1.83, 60.8 | 1.14 to 1.62, 59.5 | 1.38 to 2.02, 60.3 |
| 13 | 1.52 to 1.82, 60.8 | 1.36 to 1.62, 59.5 | 1.65 to 2.01, 61.1 |
| 14 | 1.32 to 1.58, 61.6 | 1.18 to 1.40, 60.9 | 1.42 to 1.74, 60.6 |
| 15 | 1.32 to 1.86, 60.8 | 1.18 to 1.64, 59.5 | 1.41 to 2.06, 60.5 |
| 16 | 1.39 to 1.66, 61.5 | 1.24 to 1.47, 60.6 | 1.51 to 1.83, 61.0 |
| 17 | 1.39 to 1.95, 60.5 | 1.24 to 1.46, 60.6 | 1.50 to 1.82, 61.0 |
| 18 | 1.39 to 1.94, 60.5 | 1.23 to 1.45, 60.7 | 1.49 to 2.15, 60.9 |

The jitter at 900 MHz is an estimate from simulated sensitivities (ISF,
.ac) and device noise (.noise), integrated from 10 kHz to 25 MHz, in the
worst band. The row judges it at tt only. Its sources are given below in ps
rms beside the architecture's allocation.

| Source | tt (band 6) | ss_hot (band 7) | ff_cold (band 4) | Allocation |
|---|---|---|---|---|
| ring | 1.35 | 2.18 | 0.95 | 3.7 |
| filter resistor | 4.73 | 5.71 | 3.62 | 3.0 |
| regulator | 2.65 | 3.62 | 1.86 | 2.0 |
| charge pump | 1.98 | 2.62 | 1.44 | 1.0 |
| reference path | 0.04 | 0.04 | 0.04 | 1.0 |
| total | 5.93 | 7.57 | 4.42 | 5.4 (12 at tt) |

The total holds 12 ps with a factor of 2, but the allocation is not kept
source by source. The filter resistor takes 4.7 ps at tt, as the planning
estimate of section 10 foresaw for a halved unit current, since a smaller
pump current suppresses less of the resistor's noise. The pump takes 2.0 ps
against 1.0 ps, from the share of its output noise that its 0.53 ns pulses
pass. The regulator takes 1.9 to 3.6 ps against 2.0 ps. The ring takes less
than its allocation; its free-running L(1 MHz) of about −106 dBc/Hz at tt is
a figure of merit near 165 dB at 1 mW, which lies at the limit usually
quoted for rings, so its share may be optimistic by a few dB. The reference
path is 25 times under its allocation because its 100 fs an edge is an
assumption, not a simulation (section 7).

The sideband below is Park's narrowband phase modulation for a 50 mVpp tone
on VDD at 900 MHz, through the regulator's measured VDD→VREG with the blocks
on VCTRL as in lock and the output buffer's delay sensitivity, in the
jitter's band. The transistor sideband bench of the same CI run is beside
it.

| Corner | Model at 20 MHz (dBc) | Bench `sideband` (dBc) | Worst tone, 1 to 100 MHz (dBc) | At (MHz) | VDD→VCTRL at 20 MHz (dB) |
|---|---|---|---|---|---|
| tt | −39.4 | −45.2 | −23.5 | 1.32 | −46.3 |
| ss_hot | −41.3 | −40.7 | −22.2 | 1.00 | −47.3 |
| ff_cold | −39.3 | −42.6 | −24.8 | 1.33 | −45.4 |

The worst tones lie near the loop's bandwidth, where the loop's error
transfer peaks by about 3 dB and the modulation index, which falls as 1/f_m,
is still large. The model of these runs left out the ring's direct VDD path
through the band decoder, which is opposite in sign to the VREG path; on the
path decks at tt the transistors read 5 to 7 dB below the model's open-loop
figure under 5 MHz ('Ring oscillator and band bank', section 4.6), so the
worst-tone figure was pessimistic. Section 6.1 adds that path and gives the
model's figures with it. The sideband bench runs its ring in the band that
puts 900 MHz nearest mid-window, which at tt is band 5 and not the jitter's
band 6; the two figures differ there by band and by that path.

## 10. Pump unit current

The ring of release 0.1 has K ≈ 1.6 GHz/V at 900 MHz, so the pump's unit
current Iu was sized again from the model. The planning sweep below was made
by `model.sizing.scan` at commit d390684. It is a model run on planned
figures, not on a corner's benches. It uses the filter table of the
architecture, K = 1.2 to 2.5 GHz/V at 900 MHz scaled with f, and R and C
each at 0.8, 1.0 and 1.2 of nominal. The regulator pole is 53.7 MHz with
1.37 ns of excess delay, and the loop delay is 1 ns.

| Iu (µA) | Iu tracks R | C2 | Bandwidth (MHz) | Least phase margin (°) |
|---|---|---|---|---|
| 0.90 | no | C1/20 | 1.73 to 5.12 | 36.4 |
| 0.90 | yes | C1/20 | 2.03 to 4.77 | 40.7 |
| 0.50 | no | C1/20 | 1.01 to 3.17 | 49.5 |
| 0.43 | yes | C1/20 | 1.04 to 2.45 | 55.7 |
| 0.50 | yes | C1/20 | 1.19 to 2.82 | 53.1 |
| 0.50 | no | C1/30 | 1.03 to 3.35 | 56.5 |
| 0.49 | no | C1/40 | 1.02 to 3.37 | 58.2 |

The bias cell makes the pump current as Vgs/R on the filter's poly, so Iu
tracks R. The model bench confirms it: Iu·R of setting 3 is 7.1, 6.4 and
7.7 mV at tt, ss_hot and ff_cold. The corner runs with the pump's input
diode of 8 units (Iu = 0.88 µA at tt) are below (model, bench `model`,
commit bd7c48e).

| Corner | Iu (µA) | Bandwidth (MHz) | Least margin (°) | Relock (µs) | Jitter (ps) |
|---|---|---|---|---|---|
| tt | 0.88 | 2.26 to 3.36 | 48.7 | 1.08 | 4.82 |
| ss_hot | 0.67 | 2.00 to 2.81 | 45.6 | 1.32 | 6.24 |
| ff_cold | 1.13 | 2.47 to 3.77 | 51.5 | 0.92 | 3.52 |

The least margin lies at N = 10 at every corner. The model, run on these
runs' Corners with every pump current scaled, gave 1.09 to 2.04 MHz and at
least 57.2° at half the current, 1.15 to 2.16 MHz and 56.4° at 8/15 of it,
and 1.23 to 2.30 MHz and 55.5° at 8/14 of it. The pump's input diode was
therefore widened from 8 to 15 units, so each unit carries 8/15 of its share
of the bias current (0.47 µA at tt), and the unit devices, their matching and
the amplifier's 24-unit tail are kept. The filter is unchanged. The corner
runs with the new diode are those of section 9, and the spur bench at tt
gives −66.9 dBc at N = 18, the worst N (schematic, bench `spur`, commit
0faea16, mismatch samples not run), against the −33 dBc row.

The planted fault `tests/faults/pump_ratio_bits_swapped.patch` swaps the
weights of the pump's ratio bits 3 and 4, so N = 16 to 18 get 8 to 10 units
and N = 10 to 15 get 18 to 23. On a copy with the patch applied the model
bench gives a least bandwidth of 0.77, 0.69 and 0.85 MHz at tt, ss_hot and
ff_cold (model, commit 0faea16 at tt and ff_cold, and 326986b at ss_hot,
whose regulator deck still fed VCTRL through 100 MΩ, which moves the clean
tree's least bandwidth by under 0.01%), so the fault is aimed at the
bandwidth_low row. Its least margin, 49.1, 46.0 and 51.9°, misses the
phase_margin row at tt and ss_hot only. Since release 1.1 the fault is aimed
at the pump bench's row pump_ratio, which reruns in seconds where the model
bench took minutes at each corner: with the patch the pump's ratio to N = 18
misses N/18 by 223.9% at every corner against the row's 2%, and a model bench
run on a patched copy at tt still gives a least bandwidth of 0.737 MHz
against the 1.0 MHz row (unfaulted 1.355 MHz; `signoff sim`, commit
33ee6ed, extracted vco, `doc/ci_time.md`).

### 10.1 Pump current that follows the ring's gain

The model bench was run once at each crossing of 1.71 and 1.89 V with
−40 and 125 °C, at tt, ss and ff with the passives of the corner of the same
process (`signoff sim` of bench `model` with `--at`, commit d56a6ff). At ss,
1.71 V, −40 °C the least phase margin was 45.2° at N = 11 in band 6, with
unity gain at 3.20 MHz, against the 50° row; every N missed. That case is
now the project's row phase_margin_slow_cold, with the bandwidth's two rows
beside it. At tt, 1.89 V, −40 °C the run gave no figure, because the pump
deck had settled at a false operating point, which its failure note
describes.

The ring's frequency is close to linear in VCTRL within a band,
f ≈ K·(VCTRL − V0), so at a given f the gain is K = f/(VCTRL − V0), where
V0 is the ring's threshold extrapolated from its tuning curves. The window
is ratiometric to VDD and V0 is not, so K is highest where the supply is low
and the ring's threshold high. The bias cell's Vgs/R held the pump current
times R within ±10% over the same runs, so the loop gain followed K alone.
The figures of the runs of commit d56a6ff are given below (model).

| Crossing | V0 (V) | Tap 5 (V) | K at 900 MHz (GHz/V) | Least margin (°) | Bandwidth (MHz) |
|---|---|---|---|---|---|
| ss, 1.71 V, −40 °C | 0.749 | 0.975 | 2.75 | 45.2 | 1.96 to 3.20 |
| ss, 1.89 V, −40 °C | 0.755 | 1.077 | 2.26 | 53.5 | 1.49 to 2.61 |
| tt, 1.71 V, −40 °C | 0.692 | 0.975 | 2.19 | 53.8 | 1.71 to 2.89 |
| ff, 1.71 V, −40 °C | 0.630 | 0.975 | 2.14 | 58.3 | 1.61 to 2.75 |
| ff, 1.89 V, 125 °C | 0.468 | 1.078 | 1.25 | 58.0 | 1.07 to 1.57 |
| tt, 1.89 V, 125 °C | 0.536 | 1.078 | 1.49 | 60.6 | 1.09 to 1.51 |

The pump's unit reference (the node that every unit of both sides mirrors)
now takes, beside a floor from the bias cell of about 15% at tt, the current
of an LVT NMOS follower at the ring's NMOS length whose gate reads VCTRL
behind the amplifier's 500 kΩ low-pass and whose source drives Rtrack of the
filter's poly,

    I_ref = I_floor + (VCTRL − V_GS,track)/R_track                     (7)

so the pump current rises with the ring's overdrive and I·K holds over the
corners and across the window. A scratch DC run of the follower at the
crossings put V_GS,track within −0.06 to +0.03 V of V0. The filter was
changed with it. The blocks on VCTRL add about 0.14 pF to C2 (0.22 pF at ss,
−40 °C), so the loop saw C1/17.5 and its pole of R with C2 sat near
4.7 MHz at the failing case; the filter's own C2 is now sized so that the
loop sees C1/20, and C1 is a fifth smaller (R·C1 of 0.37 µs), which moves
the zero and that pole up together. R is unchanged.

The attempts are listed below. The first was a calculation on the Corners of
the runs above, with currents and capacitors scaled (scratch, model); the
others are model bench runs.

| Attempt | Least margin (°), crossing | Outcome |
|---|---|---|
| Pump current scaled to 0.75, or C1 to 0.8 with the loop's C2 at C1/20, each alone | 50.5, or 50.2 | not built: the scaled current gives 1.00 MHz at ss_hot and would put the 125 °C crossings (1.07 MHz) under the 1.0 MHz row, and the filter alone leaves 0.2° of margin at 3.47 MHz |
| Tracking branch with a standard-threshold PMOS mirror | not run | its gate-source voltage of 1.27 V left the follower's drain at 0.53 V, so the current rose only 2% from mid-window to tap 12 (scratch DC run, tt) |
| Tracking with an LVT mirror, floor 15%, filter unchanged (commit 6d80316) | 52.7 | met, but sideband_tones at ff_cold fell from −30.97 to −29.53 dBc, past its −30 dBc, since the band of highest K lost current |
| The same with C1 0.8, the loop's C2 at C1/20 and 12% more current (commit 9f1e4a5) | 53.4 | kept |

The figures at the corners before and after are given below (model, bench
`model`, `signoff sim` of commits 24c8e03 and 9f1e4a5).

| Corner | Least margin (°) | Bandwidth (MHz) | sideband_tones (dBc) | Jitter (ps) | Relock (µs) |
|---|---|---|---|---|---|
| tt | 59.0 → 60.2 | 1.35 to 2.21 → 1.90 to 2.49 | −25.44 → −25.88 | 6.40 → 6.14 | 1.38 → 1.16 |
| ss_hot | 57.5 → 58.7 | 1.30 to 1.87 → 1.86 to 2.26 | −22.14 → −23.80 | 8.20 → 7.36 | 1.68 → 1.40 |
| ff_cold | 60.1 → 60.8 | 1.38 to 2.29 → 1.93 to 2.60 | −30.97 → −30.36 | 4.38 → 4.05 | 1.16 → 0.98 |

The crossings before and after are given below (model, `signoff sim` of
commits d56a6ff and 9f1e4a5). ss, 1.71 V, 125 °C and ff, 1.89 V, −40 °C
are the corners ss_hot and ff_cold.

| Crossing | Least margin (°) | Bandwidth (MHz) | sideband_tones (dBc) |
|---|---|---|---|
| ss, 1.71 V, −40 °C | 45.2 → 53.4 | 1.96 to 3.20 → 2.28 to 3.08 | −22.45 → −22.75 |
| ss, 1.89 V, −40 °C | 53.5 → 58.1 | 1.49 to 2.61 → 1.96 to 2.66 | −26.46 → −26.58 |
| ss, 1.89 V, 125 °C | 59.1 → 59.7 | 1.12 to 1.64 → 1.76 to 2.17 | −21.62 → −25.59 |
| tt, 1.71 V, −40 °C | 53.8 → 58.7 | 1.71 to 2.89 → 2.11 to 2.84 | −23.71 → −23.59 |
| tt, 1.71 V, 125 °C | 58.7 → 59.9 | 1.18 to 1.86 → 1.80 to 2.29 | −28.52 → −29.68 |
| tt, 1.89 V, −40 °C | no figure → 60.5 | no figure → 1.94 to 2.60 | no figure → −27.29 |
| tt, 1.89 V, 125 °C | 60.6 → 60.8 | 1.09 to 1.51 → 1.77 to 2.15 | −23.51 → −28.04 |
| ff, 1.71 V, −40 °C | 58.3 → 60.2 | 1.61 to 2.75 → 2.07 to 2.84 | −24.61 → −24.09 |
| ff, 1.71 V, 125 °C | 58.7 → 60.2 | 1.21 to 1.73 → 1.81 to 2.27 | −22.52 → −26.77 |
| ff, 1.89 V, 125 °C | 58.0 → 60.4 | 1.07 to 1.57 → 1.76 to 2.21 | −20.60 → −25.07 |

Relock stays within 0.98 to 1.50 µs and the jitter within 4.05 to 7.36 ps
over these runs. At ss, 1.71 V, −40 °C the output buffer's delay
sensitivity reads 917 ps/V (35 ps/V at ss_hot), which puts the model's
sideband of the 20 MHz tone at −23.4 dBc; that crossing's sideband was not
run on transistors, and the item stands on the open list. The smaller C2
lets the supply paths onto VCTRL move it more: the transistor sideband at
20 MHz reads −37.4, −35.3 and −37.9 dBc at tt, ss_hot and ff_cold against
−39.4, −36.6 and −39.7 dBc before (bench `sideband`, `signoff sim` of the
tree of commit 9f1e4a5, extracted vco).

## 11. Plots

`doc/plots/model_tuning.png` shows the tuning curves of the eight bands at the
three corners (schematic), and `doc/plots/model_phase_noise.png` the
closed-loop phase noise by source at tt (model estimate from device noise),
both drawn by `tools/model_plots.py` from the model bench's run folders of
section 9 (CI's `signoff run` of commit 15c9ab3). `make plots` runs the same
bench at the three corners with `signoff sim` and draws them again.

## 12. Loop against the model

The loop bench (`python3 -m model.bench loop`, bench `loop`) runs the whole
transistor loop of `benches/loop.sp` at N = 18 and then the model of the same
start. The deck picks the band whose window holds 900 MHz from open-loop
probes, presets VCTRL through a bench switch to the lock voltage found from
the probes, times the preset frequency and the first divider edge, and starts
the reference 1 ns ahead of that edge. The closed run is looked at every
0.05 µs from 0.5 µs and stops once the last 16 reference cycles lie within
80 ps, at 1.8 µs at most. `measure.loop` judges lock (the last 16 or more reference cycles within
100 ps, clk_out within 0.1% of 900 MHz over the last 0.5 µs) and writes the
phase error of every reference cycle. The bench then runs the block decks
below at the loop's band and lock voltage, fills a `LoopBlocks` from them and
runs `cycles.phase_step` from the loop's measured initial phase and frequency
errors and the time of its first reference edge, which are the only figures
that the model takes from the transistor loop. The comparison follows
section 3, and model_error_pct is the row's figure.

The block decks of the loop bench and the figures that the model takes from
each are listed below.

| Deck | Circuit | Figures |
|---|---|---|
| band | vco, output_buffer, bias, C2 | f(VCTRL) of the loop's band at five levels, lock voltage, VREG |
| filter | loop_filter alone and with every block on VCTRL, held at the lock voltage | R, C1, C2 of setting 3 as the loop sees them |
| ring_load, regulator | vco and buffer; then every block on VCTRL at the lock voltage | VCTRL→VREG dc gain, pole and excess delay |
| charge | pfd, charge_pump, loop_filter, bias, with the vco (ring running), ladder_dac and window_comparator on VCTRL | charge per cycle at 0, ±0.1 and ±1 ns skew: up and down slopes, zero-skew charge Q0, overlap, PFD onset |
| drift | vco, output_buffer, bias, from the ring's start at the lock voltage to the end of the loop's run | clk_out frequency against time, Eq. (6a) |
| clock_path | output_buffer, divider | buffer delay and divider latency |

The filter deck holds VCTRL at the lock voltage because the pass gates'
share of R follows VCTRL, by 3.4% between 1.21 V and 1.095 V at ff_cold. The
charge deck runs the ring and takes the DAC code that the loop bench leaves
(12), because through the bias cell the running ring moves the zero-skew
charge. At ff_cold it was −0.43 fC with a capacitor in place of the vco and
−0.43 to −0.53 fC with the ring running, depending on the DAC code and on
which ring node starts low (scratch runs of the charge deck on the cells of
commit 188ab50, which later commits leave unchanged).

The loop's start and lock at each corner are given below, the final phase
error being the mean of the last 16 cycles (schematic, bench loop, commit
named in the next table).

| Corner | Band | Lock VCTRL (V) | Initial phase error (ps) | Initial frequency error (%) | Lock time (µs) | Final phase error (ps) | Locked |
|---|---|---|---|---|---|---|---|
| tt | 5 | 1.152 | 999.6 | 0.0802 | 0.64 | 21.0 | 1 |
| ss_hot | 6 | 1.201 | 999.1 | 0.0120 | 1.10 | −41.6 | 1 |
| ff_cold | 4 | 1.095 | 1000.6 | 0.0073 | 0.32 | 43.1 | 1 |

The transistors and the model compare as follows. T is the schematic loop,
M the model on the block figures of the same run; the gaps are relative to
the transistors' figure (section 3). The ss_hot and ff_cold runs name commit
5be5a9c with an uncommitted edit of this document, and commit b43aeb5
differs from 5be5a9c in this document only.

| Corner | Run | Settling T / M (µs) | Peak T / M (ps) | Overshoot T / M (ps) | Gaps settling, peak, overshoot (%) | model_error_pct |
|---|---|---|---|---|---|---|
| tt | bench loop, tt, commit b43aeb5 | 0.621 / 0.663 | 999.6 / 999.6 | 233.6 / 231.2 | 6.7, 0.0, 1.0 | 6.7 |
| ss_hot | bench loop, ss_hot, commit 5be5a9c | 1.093 / 1.112 | 999.1 / 999.1 | 241.5 / 229.6 | 1.7, 0.0, 4.9 | 4.9 |
| ff_cold | bench loop, ff_cold, commit 5be5a9c | 0.307 / 0.349 | 1000.6 / 1000.6 | 125.2 / 133.6 | 14.0, 0.0, 6.7 | 14.0 |

The peak is the initial error in both trajectories, so its gap is zero by
construction, and the settling time and the overshoot carry the comparison.
The row allows 20%. At ff_cold the transistor undershoot of 125 ps lies just
past the 100 ps settling threshold, so a few picoseconds of undershoot move
the settling time by tens of percent, and the figure there depends on the
zero-skew charge: scratch runs of the model on the same transistor run gave
about 19% with the DAC at tap 8 (Q0 = −0.47 fC) and 27% with the earlier
decks (Q0 = −0.43 fC with a capacitor for the vco, and R measured at
1.21 V). The design failure note on the ff_cold miss gives the history.

The block figures that the model used are given below (schematic, same runs).

| Corner | K at lock (MHz/V) | Up / down (µA) | Q0 (fC) | R (kΩ) | C1 (pF) | C2 (pF) | Regulator pole (MHz), delay (ns) | Loop delay (ns) | Drift at preset, at end (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1579 | 8.20 / 7.92 | −0.444 | 14.51 | 30.89 | 1.645 | 76.2, 1.78 | 1.45 | −0.68, +0.77 |
| ss_hot | 1318 | 6.10 / 5.91 | −0.296 | 16.99 | 34.62 | 1.841 | 65.9, 2.52 | 1.70 | +0.04, +1.71 |
| ff_cold | 1852 | 10.65 / 10.79 | −0.530 | 12.67 | 27.29 | 1.464 | 90.7, 1.32 | 1.29 | −0.41, +0.33 |

Without the drift term the model misses by 31.5% at tt and 45.8% at ss_hot
(scratch runs of the model on the loop runs of commit 188ab50, with the
earlier decks), since the creep of the band bank's floating units after the
ring starts is a frequency ramp that the loop tracks with a phase error of
tens of picoseconds. The final phase
error is set by Q0 and the drift together. The model ends within 2 ps of the
transistors at ff_cold, 14 ps above them at ss_hot and 12 ps above them at
tt.

The CPU of each part is given below in seconds (cpu_NAME_s of the bench's
output), on a machine shared with other runs.

| Corner | Loop deck | band | filter | ring_load | regulator | charge | drift | clock_path | Blocks | Model | Bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1308.3 | 19.9 | 10.7 | 10.2 | 5.9 | 173.2 | 138.4 | 5.6 | 364.0 | 0.2 | 1674.2 |
| ss_hot | 1258.5 | 11.6 | 12.1 | 7.2 | 7.6 | 140.4 | 108.1 | 5.5 | 292.5 | 0.2 | 1552.7 |
| ff_cold | 1360.0 | 20.0 | 11.9 | 10.8 | 13.5 | 166.7 | 111.1 | 5.5 | 339.4 | 0.2 | 1701.3 |

The whole loop takes four fifths of the bench. No block deck repeats a
figure that the loop deck gives, since the loop deck's open-loop probes time
only two taps and the preset. The charge deck costs 140 to 173 s with the
ring running, against 22 to 44 s with a capacitor in its place.

`doc/plots/loop_lock.png` shows the phase error and VCTRL of every reference
cycle at tt, transistors against the model, drawn by `make loop-plot` with
`tools/loop_plot.py` from the run named in its title. Not run for this
section: other N and bands, the supply and temperature crossings, mismatch
samples, and an extracted loop.
