# Phase-domain model

## 1. Design

The model in `model/` predicts the loop's bandwidth, phase margin, lock
transient, relock time, jitter and supply sideband from named block figures of
one corner (`model/parameters.py`, class `Corner`). The block benches fill a
Corner from block simulations at that corner. The model never takes the
response of the whole transistor loop that it is compared with. SI units
are used throughout, with frequencies in Hz. The phase error e of a
reference cycle is the feedback edge time less the reference edge time, in
seconds, positive when the feedback lags. Every function returns numbers and
raises ModelError on a missing or garbled figure.

The figures that the model reads are listed below.

| Figure | Use |
|---|---|
| Band tuning curves, clk_out f against VCTRL | lock voltage, K = df/dVCTRL at lock, nonlinear f(V) in the cycle simulation |
| Pump up and down currents per N | pump gain, each side on its own |
| Filter R, C1, C2 per r_select setting, setting per N | Z(s), resistor noise |
| VCTRL→VREG response | dc gain, pole and excess delay |
| VDD→VREG and VDD→VCTRL responses | supply ripple on VREG |
| Loop delay | reference edge to pump current, divider latency included |
| Regulator wake, precharge time, DAC step, lock window | relock |
| Buffer delay sensitivity | output term of the sideband |
| Noise sources by kind | jitter |

The entry points are given below.

| Function | Returns |
|---|---|
| `loop.sweep(corner)` | least and largest bandwidth, least phase margin, a row per N, band and pump side |
| `cycles.simulate(loop.setting(corner, N, band), cycles, phase_error_s, vctrl_v=...)` | phase error, VCTRL and clk_out frequency per reference cycle |
| `cycles.agreement(model_time, model_error, time, error)` | settling, peak and overshoot gaps and model_error_pct |
| `relock.relock(corner)`, `relock.supply_step_relock(corner)` | relock_us, the worst case and every case |
| `noise.jitter(corner)` | total rms jitter and a table by source |
| `noise.ring_phase_noise(nodes, frequency)` | the ring's vco_phase source from its ISF |
| `sideband.sideband(corner)` | worst tone and its sideband, and the sideband at 20 MHz |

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
a mismatched pump. It returns the least and largest bandwidth, the least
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
gives the static error t_reset·(I_down − I_up)/I_up.

The run starts at rest at the preset VCTRL, with feedback edge 0 where the
free-running ring puts it. In its linear region it agrees with the exact
sampled step response e_k = e_0 − Σ_(j<k) h[k−j]·e_j to 0.5% of the step
in the model's tests. Two trajectories are compared by the settling time to 100 ps
(last crossing interpolated in log|e|), the peak |e| and the overshoot
opposite to the first error. Each gap is relative to the reference
trajectory's figure, and the overshoot gap is taken against the reference's
peak. model_error_pct is the largest of the three gaps.

## 4. Relock

Band and DAC code are kept through standby. The relock time is

    t = 2T + ⌈max(t_wake, t_precharge)/T⌉·T + T + (k + 16)·T            (7)

for the synchroniser, the wake with precharge in parallel, the divider's
first cycle, and lock detect on the reference edge after 16 consecutive
cycles with |e| < 1 ns (the detector's window flag) starting at cycle k. The
cycle simulation starts at V_lock ± one DAC step with
e_0 = T·(N·f_ref/f(V_lock ± ΔV) − 1), at every N and band in the window, and
the worst case is returned. The supply-step case reloads a code captured at
1.89 V at 1.71 V, so ΔV = V_lock·(1.71/1.89 − 1), which is −117 mV at
1.23 V. It is reported on its own.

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
| control_voltage, and the resistor's 4kTR | abs(K·H·C1/(C1 + C2 + sRC1C2)/f)²·S_v |
| pump_current | abs(K·H·Z/f)²·S_i |
| reference_phase | N²·abs(X)²·S_ref at the output, taken as already sampled |

The rms jitter is √(∫ S_out df)/(2π·f0) from 10 kHz to 25 MHz at N = 18. The
sources add in power, and the worst band at 900 MHz is reported. A source
beyond its last point follows the slope of its last decade, and never rises.
The ring's PSD follows from the impulse sensitivity function of Hajimiri and
Lee. Γ = q_max·Δφ/Δq comes from 20 to 50 evenly spaced charge kicks over one
period. For each node with white current noise S_w and flicker corner f_c,

    S_vco(f) = Σ_nodes (Γrms²·S_w + Γdc²·S_w·f_c/f) / (q_max²·(2πf)²)    (9)

with L(f) = S_vco/2, and a 1/f³ corner at f_c·Γdc²/Γrms².

## 6. Supply sideband

The supply sideband follows Park's narrowband phase modulation, Eq. (2) and
(7). A supply tone A at f_m puts v_reg = A·H_sup + A·H_ctrl·H_cv on VREG.
Here H_sup is VDD→VREG with VCTRL held still, and the second term is added
only when VDD→VCTRL is given. Then

    β = K_vreg·v_reg/(j·f_m)·(1 − Lc/(1 + L)) − 2π·f0·s_buf·A           (10)
    sideband = 20·log10(abs(β)/2) dBc                                   (11)

where s_buf > 0 means that the buffer's delay rises with VDD. The sum of the
two magnitudes is returned beside it as a bound. Tones from 1 to 100 MHz are
swept inside the measured range of each response. The worst tone and the
figure at 20 MHz (A = 25 mV) are returned.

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
- Supply ripple is small, so the modulation is narrowband (β ≪ 1).

## 8. Planning sweep of the pump current

The ring of release 0.1 has K ≈ 1.6 GHz/V at 900 MHz, so the pump's unit
current Iu is sized again from the model. The sweep below was made by
`model.sizing.scan` at commit d390684. It is a model run on planned figures,
not on a corner's benches. It uses the filter table of the architecture,
K = 1.2 to 2.5 GHz/V at 900 MHz scaled with f, and R and C each at 0.8, 1.0
and 1.2 of nominal. The regulator pole is 53.7 MHz with 1.37 ns of excess
delay, which gives the 3.9° at 2.5 MHz that the regulator bench gave at
ss_hot (schematic, CI run of d79e925). The loop delay is 1 ns. The bias cell
makes Iu as a voltage over a resistor of the filter's poly, so Iu can track
R, and both cases are given.

| Iu (µA) | Iu tracks R | C2 | Bandwidth (MHz) | Least phase margin (°) |
|---|---|---|---|---|
| 0.90 | no | C1/20 | 1.73 to 5.12 | 36.4 |
| 0.90 | yes | C1/20 | 2.03 to 4.77 | 40.7 |
| 0.50 | no | C1/20 | 1.01 to 3.17 | 49.5 |
| 0.43 | yes | C1/20 | 1.04 to 2.45 | 55.7 |
| 0.50 | yes | C1/20 | 1.19 to 2.82 | 53.1 |
| 0.50 | no | C1/30 | 1.03 to 3.35 | 56.5 |
| 0.49 | no | C1/40 | 1.02 to 3.37 | 58.2 |

With Iu independent of R, no unit current meets both rows. Bandwidth inside
1.0 to 3.5 MHz needs 0.50 to 0.56 µA, where the margin is 47.2 to 49.5°.
With Iu tracking R, 0.42 to 0.58 µA meets both rows, and 0.42 to 0.45 µA
keeps 55°. A shunt capacitor of C1/30 lets 0.49 to 0.52 µA meet both rows
with at least 55.7° without tracking, but raises the reference spur by about
3.5 dB for the same pump charge per cycle.

A lower unit current suppresses less of the filter resistor's noise. On the
planning corner (`model.sizing.planning_corner`, 27 °C, K of 1.7 GHz/V in the
worst band at 900 MHz), `model.noise.jitter` at commit 07bf2f2 gives 3.2 ps
for the resistor at 0.9 µA and 4.6 ps at 0.43 µA, against its 3.0 ps share of
the jitter budget. This is a model estimate from device noise, not a
measurement.
