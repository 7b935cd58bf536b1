.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their coverage
.. ----------------------------------------------------------------------------

================================
didfabricpll design review table
================================

1. Scope
========

The plan of didfabricpll was reviewed twice before circuit work, from the
specification and the plan alone, and release 0.1 was reviewed once from its
files and from cases that CI does not run. Each fault below was shown with a
concrete failing case. The first review found R1 to R9, the second S1 to S4
and the review of release 0.1 V1 to V9; the cases met while drawing the vco
in release 0.3 are L1 to L7, and those of release 1.0 A1 to A3 (wake), B1
and B2 (standby) and F1 and F2 (flow and faults). Release 1.0 was reviewed
from its files and from cases that CI does not run, which found W1 to W13;
releases 1.1 to 1.3 carry them. W14 came from model runs at the crossings
of the supply and temperature ranges. The tables give each case, its
severity, the fix or the reason for none, and the test or run that covers it.
A run named as pending is not built yet and stands in ``signoff/pending``.
Figures name their bench, corner and commit, and come from the schematics
(``signoff sim`` or CI's ``signoff run``) or from the phase-domain model fed
by schematic block benches.

2. First review
===============

The first review's faults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a fast replica the VCTRL-to-VREG response has a pole at
       1/(2π·k·r_vco·C_decap). With k = 0.5, 650 Ω and 80 pF it lies near
       6 MHz and costs 15 to 20° at a 2.5 MHz crossover.
     - blocker
     - k·r_vco·C_decap is held at 5 ns or less, so the pole is at 30 MHz or
       above.
     - Bench ``regulator`` prints the pole and its phase at 2.5 MHz at every
       corner. Bench ``model`` puts the measured VCTRL-to-VREG response (pole
       and excess delay) into the sampled loop gain, and bench ``loop``
       compares the model's phase step with the transistor loop (row
       model_agreement).
   * - R2
     - Taps 6 and 11 give a window of 1.17 against 15% band steps, and a
       binary-weighted bank opens a 5.5% gap near 800 MHz at ss_hot.
     - blocker
     - Window at taps 5 and 12 (ratio 1.246), and 7 graded units
       thermometer-decoded from band[2:0] in equal ratios.
     - Bench ``oscillator`` prints all 7 overlaps at every corner. The logic
       bench's case band_edge locks with the target on a band edge.
   * - R3
     - Two resistor settings leave the crossover-to-zero ratio spread from
       3.1 to 7.7, and N = 13 at ss_hot has 48.5° of margin.
     - major
     - Four settings of R and C1 together with R·C1 ≈ 0.46 µs and
       C2 = C1/20, built into ``loop_filter``.
     - Bench ``model`` judges bandwidth and phase margin over N = 10 to 18,
       every band that holds N·50 MHz in the window and each pump side, at
       every corner (rows bandwidth_low, bandwidth_high, phase_margin). Bench
       ``spur`` runs every setting.
   * - R4
     - A level shifter and 200 fF driver on the rippled VDD add 167 to
       292 ps/V of delay sensitivity, giving −28.3 dBc at ss_hot.
     - major
     - A differential level shift from osc and osc_b into a single VDD
       stage, at most 60 ps/V, and the VREG path at −38 dBc or better.
     - Bench ``sideband`` is judged at clk_out with 200 fF and prints the
       buffer's delay sensitivity.
   * - R5
     - The ratiometric taps move ±16 mV with the supply tone, and a capture
       at 1.89 V reused at 1.71 V precharges 117 mV low.
     - major
     - The ladder is fed through an RC low-pass of 100 kHz or less, a band
       decision needs 8 agreeing strobes, and the relock row is judged at the
       corner's own supply.
     - The logic bench's case supply_tone_overlap (a 20 MHz tone on the taps
       with the target in an overlap, no cal_fail), and the supply-step
       relock case of bench ``model`` (relock_supply_step_us, a code captured
       at 1.89 V reloaded at 1.71 V), inside the relock row.
   * - R6
     - Band search on every wake takes 4.94 to 6.2 µs, and the 4-step
       capture lands 0 to 36 mV low.
     - major
     - Wake reloads band and code and goes to acquire, and the relock budget
       takes a whole DAC step.
     - Bench ``model`` judges relock from standby exit with the regulator's
       wake from a transistor start-up transient (row relock). The logic
       bench's cases wake_reload, wake_stale_band and
       standby_before_first_lock.
   * - R7
     - Both latches strobing every reference cycle kick about 2.5 fC each
       onto C2, above the charge that reaches −33 dBc.
     - major
     - The comparators strobe only during band search and capture.
     - Bench ``spur`` has ``window_comparator`` connected as in lock, with
       its strobe held low. The logic bench checks in every case that the
       strobe is high only in search, capture and the acquire time-out, and
       never while locked.
   * - R8
     - The filter resistor alone gives 2.2 to 2.7 ps at N = 18, above its
       allotment.
     - minor
     - The jitter budget gives the resistor 3.0 ps of 5.4 ps rss.
     - Bench ``model`` estimates the jitter from 10 kHz to 25 MHz at 900 MHz
       by source (ring, filter resistor, regulator, pump, reference path)
       from simulated sensitivities and device noise (row jitter, at tt).
       The allocation is not kept source by source (``doc/model.md``,
       section 9).
   * - R9
     - The loop holds about 620 MOSFETs, so its run takes 18 to 20 minutes a
       corner, and a wake run to 5 µs about 26 minutes.
     - minor
     - The wake run stops 16 cycles after lock detect, and C_decap is drawn
       in 50 fingers or fewer.
     - Every bench prints its CPU time (``cpu_s``) in each sign-off run.

3. Second review
================

The second review's cases are listed below. Each held for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the ladder off in standby, its filter of 1.6 µs or more leaves
       VCTRL precharged to about 0.2 V at 0.3 µs after wake, and v_high near
       0.81 V at the first band decision after a cold start.
     - major
     - The ladder and its filter stay powered in standby at a few µA. At cold
       start the logic waits for them to settle before precharge and band
       search.
     - The ladder side is built into ``ladder_dac``. ``pll_control`` waits
       SETTLE_CYCLES after reset before precharge and search, and the logic
       bench's case cold_start checks it with the ladder settling in the
       plant model.
   * - S2
     - Lock at N = 10, standby, ratio = 18, wake: the kept band can't reach
       900 MHz, lock is never gained, and no search starts, so the PLL never
       locks and never sets cal_fail.
     - major
     - A valid flag is cleared on reset or a ratio write and set on capture,
       wake searches unless it is set, and acquire strobes the comparators
       and searches after a timeout without lock.
     - Built into ``pll_control``. The logic bench's cases wake_stale_band,
       standby_before_first_lock and acquire_timeout.
   * - S3
     - A delay-cell flag that only shows the pulse width returns to
       in-window before the next reference edge, so 16 cycles with a 5 ns
       error report lock.
     - major
     - in_window is registered once a reference cycle, cleared by any wide
       up or down pulse and held through the next reference edge.
     - Built into ``pfd``. ``pll_control`` counts lock only on the registered
       flag; the logic bench's cases wide_pulse and loss_of_lock.
   * - S4
     - A band chosen at −40 °C and 1.89 V with VCTRL just below tap 12 can
       lose lock after heating to 125 °C with the supply at 1.71 V, because
       the plan budgets no drift of a band over temperature and supply.
     - major
     - Each band's drift over temperature and supply is measured at fixed
       process, and the window is set so that a band chosen at one extreme
       still locks at the other.
     - The drift was measured with bench ``oscillator`` at tt with the
       temperature and supply moved (schematic, ``signoff sim``): at the
       same VREG the ring runs 15 to 22% slower at 125 °C and 1.71 V than at
       −40 °C and 1.89 V, band 0 to band 5. With VREG limited to 1.41 V at
       1.71 V, a band captured above about tap 10 at −40 °C and 1.89 V can't
       hold lock at the other extreme. ``pll_control`` accepts a band only
       with VCTRL at or below tap 9, and the logic bench's case band_drift
       moves the plant from one extreme to the other after lock.

4. Review of release 0.1
========================

The review of release 0.1 read every leaf netlist, bench and measurement and
ran cases that CI does not. Its cases and their coverage in release 0.2 are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The whole loop's operating point fails at ff_cold and the run ends at
       the 45-minute limit, so lock_corners has no value there and CI takes
       about an hour.
     - blocker
     - Each leaf's operating point at ff_cold was run alone: with clk_div
       standing high the divider's reset flip-flop is dynamic and leaks to
       no rail at −40 °C. The divider now sets its reset and first
       synchroniser stage asynchronously while reset_b is low (two 0.42 µm
       PMOS), and the loop's operating point converges in 7 s
       (``doc/failures/loop-ff-cold-operating-point.md``). The closed run
       lasts 1.8 µs, since at ss_hot the phase error settles only after
       about 1.1 µs.
     - Bench ``loop`` at every corner (row lock_corners): locked in
       0.64, 1.10 and 0.32 µs at tt, ss_hot and ff_cold, at 1697, 1696 and
       1826 CPU s with the model comparison (CI's ``signoff run`` of
       15c9ab3). The whole CI took 203 CPU minutes, above the 150 that
       the project aims at, and its wall time is in the README.
   * - V2
     - ``model/regulator.py`` rebuilt every transistor from ngspice's
       small-signal values and the measurement fed in the bias ripple of the
       compared run, so supply_equation could not miss.
     - major
     - The judged figure is the closed form of Heo and Jeong, Eq. (1) and
       (3) to (5), in lumped figures from the operating point, with the bias
       ripple from the bias cell's own analysis and two terms that Eq. (1)
       lacks, the supply feedthrough of the amplifier's mirror output
       (g_feed) and of the bias node (``doc/regulator.md``, section 3).
     - Row supply_equation at every corner, 0.53 to 1.27 dB (bench
       ``regulator``, CI's ``signoff run`` of 15c9ab3), and tests of the closed
       form against hand values in ``tests/test_regulator.py``.
   * - V3
     - The regulator bench held VCTRL from a clean source at one voltage on
       a frozen ring.
     - major
     - VCTRL comes through loop_filter and charge_pump as in lock, at both
       window taps (5 and 12), and the worst is judged. The frozen and the
       running ring agree within 0.29 dB at 20 MHz at every tap. C_decap's
       least overdrive is 0.36 V (82.8 pF) at the low tap at the slow, cold
       crossing.
     - Row supply_rejection at both taps: −36.91, −37.01 and −36.43 dB at
       tt, ss_hot and ff_cold (bench ``regulator``, CI's ``signoff run`` of
       15c9ab3, schematic).
   * - V4
     - The sideband came mostly through VCTRL: at tt VCTRL carried −39 dB
       of the tone, and a clean VCTRL lowered the sideband by 7 dB.
     - major
     - Measured by path at tt (``doc/ring.md``, section 4.2). The loop
       filter's switch wells and drivers, the ring's foot, the ladder's
       output switch and its drivers, and the pump's up-switch wells moved
       to RC-filtered supplies; the comparators and the pump's amplifier
       read VCTRL through 500 kΩ and 0.1 pF; the regulator's bias mirror
       filters the bias cell's ripple. The whole at tt went from −30.5 to
       −43.4 dBc on the path decks; the four blocks on VCTRL from −32.5 to
       −62.2 dBc, and the regulator's own supply path (−41.7 dBc) is now
       the largest.
     - Row sideband at every corner and the stretch row: −45.2, −40.7 and
       −42.6 dBc at tt, ss_hot and ff_cold (bench ``sideband``, CI's
       ``signoff run`` of 15c9ab3). The stretch goal is missed at the slow,
       cold crossing (−35.9 dBc), on the open list.
   * - V5
     - ``measure/sideband.py`` printed f0 without checking it, and the
       bench clamped the band silently.
     - minor
     - The run fails when f0 lies more than 0.5% from 900 MHz or the band search hit a
       clamp.
     - Tests in ``tests/test_sideband.py`` for each.
   * - V6
     - The spur bench loaded the pump with an estimated 50 fF in place of
       the vco, and bias, ladder_dac and window_comparator had no wire
       loads.
     - major
     - The vco runs on VCTRL in the spur bench, and the three cells carry
       estimated wire loads. The spur bench also balanced each cycle with
       an assumed 0.9 µA a unit of pump current; it now takes the skew from
       the pump's own current (0.33 to 0.55 µA a unit over the corners).
     - Rows reference_spur, −71.0, −69.0 and −69.2 dBc at tt, ss_hot and
       ff_cold (CI's ``signoff run`` of 15c9ab3), and
       reference_spur_mismatch, worst −63.9 dBc over 10 samples
       (``signoff sim`` after the secant mend that followed it; bench
       ``spur``, schematic).
   * - V7
     - The fast, hot crossing was run at 1.89 V, and the output buffer
       stopped at VREG = 0.85 V at ss, 1.71 V, −40 °C.
     - major
     - The crossing is run at ff, 1.71 V, 125 °C. The divider's clock comes
       from osc_b alone and the clk_out front end was redrawn (VREG-level
       inverters into a ratioed shifter, enable on the VDD side).
     - Rows divider_low_vreg, clk_out_low_vreg and clk_out_duty_low_vreg of
       the project's configuration at 1.71 V, −40 and 125 °C at every
       corner. The buffer's clk_out driver was widened so that its delay
       moves 37.9 ps/V at the slow, cold crossing (114.5 before), within the
       60 ps/V of R4.
   * - V8
     - ``doc/ring.md`` said nearly all the sideband comes through VREG, and
       the README said every figure carried estimated wire loads.
     - minor
     - Both were written again from the runs of V4 and V6. In release 0.1
       bias, ladder_dac and window_comparator had no wire loads.
     - ``doc/ring.md``, section 4, and this release's README.
   * - V9
     - The only planted circuit fault, ring PMOS bodies on VDD, is caught by
       no row.
     - major
     - A second circuit fault, the regulator's decoupling MOS with source
       and drain on VDD (``tests/faults/regulator_decap_vdd.patch``), fails
       supply_rejection. ring_pmos_body_vdd stays a listed miss.
     - The fault in CI's ``signoff run`` of 15c9ab3: psr_db −22.9 and
       −18.4 dB at tt and ss_hot against −25 dB. With ring_pmos_body_vdd the
       sideband reads −31.6 dBc at tt, under the −30 dBc row.

5. Release 0.3: the drawn vco
=============================

Release 0.3 drew the vco and ran every bench on its extraction. The cases
met while drawing and extracting it, and their coverage, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On the extracted vco the fastest band reached only 795.7 MHz at
       tap 9 at ss_hot, the highest tap at which ``pll_control`` accepts a
       band, so the logic could not capture 900 MHz there; the sideband and
       model benches found no band for 900 MHz at ss_hot. The oscillator
       rows, taken at the window's high threshold (tap 12), still passed.
     - blocker
     - The ring's NMOS went to the minimum length and the bank was
       re-centred (``doc/failures/ring-extracted-top-band.md``).
     - The project's rows range_high_accept and band_overlap_accept (bench
       ``oscillator`` at tap 9, extracted) at every corner; the extracted
       against schematic ratio by band is in ``doc/band_ratio.md``.
   * - L2
     - The supply equation booked all the drawn wiring on the gate node,
       the replica and VREG to ground, and missed the extracted regulator by
       3.37 dB at tt (limit 3 dB).
     - major
     - Each extracted capacitor is booked to the closed form's term that its
       two nodes make (gate to VDD into C_GS, gate to VREG into C_GD, VREG to
       VDD into C_DB, and so on).
     - Row supply_equation at every corner (bench ``regulator``, extracted),
       and tests of the booking in ``tests/test_regulator.py``.
   * - L3
     - Drawn as one 50-finger device in one guard ring, the decoupling MOS
       broke Magic's tap-distance rule 43 times.
     - major
     - Ten units of five fingers, each in its own guard ring
       (``doc/failures/layout-decap-tap-distance.md``).
     - drc of ``signoff/vco.toml``.
   * - L4
     - Below 0.26 um with more than one finger the kit's generator
       alternates the gate contacts, and the layout's MOS procedure drew the
       ring's enable foot open and shorted.
     - major
     - The procedure takes the pitch from the generated cell and joins both
       gate bars (``doc/failures/layout-alternating-gate-contacts.md``).
     - lvs and drc of ``signoff/vco.toml``.
   * - L5
     - Inner probes, device figures and device noise of the vco named the
       schematic's hierarchy, which the flat extraction does not have.
     - major
     - Decks name the drawn vco's inner nets as its extraction does, and
       device figures, device noise and stand-alone rings come from a
       renamed copy of the vco's schematic (``tools/schematic_twin.tcl``).
     - ``tests/test_runner.py`` and ``tests/test_waves.py``; every bench of
       ``signoff/didfabricpll.toml`` on the extraction.
   * - L6
     - A missing via between the VREG strap and the ring would leave the
       ring unsupplied.
     - major
     - Planted fault ``tests/faults/vco_vreg_via_missing.patch``.
     - The fault fails lvs in ``signoff/vco.toml``.
   * - L7
     - After the re-centre of L1 the model settled to 100 ps in 0.324 µs at
       ff_cold against the transistor loop's 0.266 µs, 21.7% against the
       20% of model_agreement (CI's ``signoff run`` of 209d593). The
       transistor loop's undershoot there lies 5 ps past the threshold, so
       the settling time hangs on the pump's zero-skew charge, which the
       charge deck's 40 ps steps took a sixth too small.
     - major
     - The charge deck steps 10 ps at most across the pump's pulses
       (``doc/failures/model-loop-agreement-extracted-ff-cold.md``).
     - Row model_agreement at every corner (bench ``loop``, extracted vco):
       6.9, 8.5 and 11.0% at tt, ss_hot and ff_cold in CI's ``signoff
       run`` of d73e2cb.

6. Release 1.0: logic flow, wake and standby
============================================

Release 1.0 ran the logic through the stock flow, the wake on transistors
with the logic in d_cosim, and the standby current. The cases met, and their
coverage, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The whole macro on transistors from standby exit to lock detect
       takes about 30 CPU minutes or more at tt, the specification's limit
       for one run.
     - minor
     - The wake bench runs the split that the specification allows: a
       settling run with the oscillator and divider behavioural, fitted to
       the extracted vco at the corner, and the wake with ten reference
       cycles on transistors; ``make wake-full`` keeps the whole run
       (``doc/failures/wake-full-run-cpu.md``).
     - Row relock_transistors (bench ``wake``, tt); the transistor part
       checks the count of every feedback period and the sign of the
       correction.
   * - A2
     - VCTRL and the filter's C1 float in standby, so the operating point
       left them anywhere and the wake's precharge was not judged from its
       longest way.
     - minor
     - The wake decks start them discharged
       (``doc/failures/wake-standby-control-voltage.md``).
     - Bench ``wake``.
   * - A3
     - The phase detector is not cleared in standby: its up flip-flop can
       stay set and kick VCTRL when the divider starts on wake.
     - minor
     - Not mended; relock holds its row with this kick in the run.
     - Bench ``wake`` (the kick is in its run).
   * - B1
     - The standby deck's first operating points were false (VCTRL at
       2.78 V, comparator latches half way).
     - major
     - Gmin stepping and a decided latch state at the start
       (``doc/failures/standby-operating-point.md``).
     - Bench ``standby``.
   * - B2
     - pll_control's 98 flip-flops stay clocked by the reference in
       standby, which costs about 126 µA (a Liberty estimate) against the
       10 µA stretch goal.
     - minor
     - Not mended: a clock gate in pll_control is the mend
       (``doc/failures/standby-logic-clock.md``).
     - Stretch row standby_current (bench ``standby``, tt), printed.
   * - F1
     - The kit's stock flow repairs one corner and has no Liberty at the
       specification's corners.
     - minor
     - CORNERS = slow fast with the kit's slowest and fastest views and a
       hold margin; the routed block is timed one corner a session with a
       5% derate (``doc/flow.md``).
     - Rows flow_violations, flow_setup_slack and flow_hold_slack (bench
       ``flow``).
   * - F2
     - The ring PMOS body fault patched only the schematic, which the
       benches no longer simulate, so it could not be caught.
     - major
     - The patch redraws the ring's n-well on VDD as well, LVS-consistent
       (``doc/failures/faults-drawn-vco.md``).
     - Fault ring_pmos_body_vdd against row sideband.

7. Review of release 1.0
========================

The review of release 1.0 read the logic, the vco's layout script, the
wake, standby and supply benches, the model and the datasheet, and ran on
copies the whole transistor loop at N = 10 and with supply tones closed
loop. Its cases are listed below with the release that carries each. Rows
named here are printed by CI's ``signoff run``, whose figures the README
gives.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - clk_out reached the fabric before lock: the output buffer's enable
       cut pulses short, a band search ran clk_out about 20% off target, the
       first wake cycles ran at 949 MHz from a detector left set in
       standby, and a write of the N in use restarted a search.
     - major
     - Release 1.1. A glitch-free gate on clk_out in ``output_buffer``,
       opened by ``locked`` through two flip-flops clocked by the buffer's
       own clock and a latch open while clk_out is low, merged into the
       level shifter's VDD stage; pll_control drops ``locked`` a reference
       cycle before ``enable``; the pfd holds its flip-flops cleared and
       stops ref and feedback at kit clock gates while ``reset_b`` is low;
       a write of the N in use is ignored (``doc/clock_gate.md``).
     - Rows clk_out_pulses_before_lock, clk_out_runts and
       clk_out_pulses_after_unlock (bench ``wake``, its gate run and its
       transistor run, tt); rows clk_out_gate_runts, clk_out_gate_margin
       and clk_out_gate_closed (bench ``clock_gate``, every corner); logic
       case lock_release (lock released ahead of the loop, and a write of
       the ratio in use).
   * - W2
     - Every flip-flop of pll_control ran on ref in standby (about 126 µA),
       and the figure was a Liberty estimate labelled as from the extracted
       vco.
     - major
     - Release 1.1. One kit clock gate (sky130_fd_sc_hd__dlclkp_1) on all
       flip-flops but the standby synchroniser; the clock tree built on the
       gated clock and feedback only; ref stopped at the pfd while the loop
       is off; the logic's share simulated on the stock flow's netlist after
       clock tree synthesis in the kit's cells (``doc/standby.md``).
     - Stretch row standby_current (bench ``standby``, tt), every figure
       labelled by the view that made it; logic case
       standby_clock_gated.
   * - W3
     - A band kept from a lock at −40 °C and 1.89 V and reloaded at 125 °C
       and 1.71 V could lock above tap 9, near the regulator's dropout, and
       was never judged.
     - major
     - Release 1.1. After lock on a kept band, a capture code below 5 steps
       to the next slower band and one of 9 or more to the next faster band,
       as a search would (``doc/pll_control.rst``, section 2.4).
     - Logic cases wake_shifted_tuning (capture on ff_cold's curve, wake on
       ss_hot's, ends locked with the code inside the window) and
       wake_reload_judged.
   * - W4
     - The transistor relock row came from a run with the oscillator and
       divider behavioural, and the datasheet called it transistors.
     - minor
     - Release 1.1. The row and the datasheet name the split run; the whole
       sequence from reset through search, lock, capture, standby, wake and
       relock runs on transistors with pll_control in d_cosim as a make
       target, recorded in ``doc/wake.md``.
     - Row relock_transistors (bench ``wake``, tt); ``make wake-sequence``
       run once at tt, commit deedc5f: relock 1.401 µs, band 5 and code 8
       captured and reloaded, no clk_out pulse before lock and no runt,
       7,381 CPU s; at ss_hot stopped after the wake, before the relock,
       as its CPU did not allow it (``doc/wake.md``, section 5).
   * - W5
     - The vco's supply rejection at ff_cold is taken while the regulator
       still settles from its enable.
     - major
     - Release 1.3.
     - Pending.
   * - W6
     - The drawn vco's supply wiring was never checked against its currents.
     - major
     - Release 1.3.
     - Pending.
   * - W7
     - With ref stopped, ``locked`` stayed high while VCTRL drained; a band
       that passed the window but never locked looped without cal_fail.
     - major
     - Release 1.1. A watchdog clocked by feedback clears ``locked`` and
       reads lost_lock within 7 feedback cycles in lock; the third search
       in a row without a lock ends in the fail state with cal_fail, every
       output low (``doc/pll_control.rst``, sections 2.7 and 2.5).
     - Logic cases watchdog_trip, reference_stopped,
       watchdog_feedback_range and never_in_window.
   * - W8
     - The loop bench locks in a band that pll_control would reject.
     - major
     - Release 1.2.
     - Pending.
   * - W9
     - The loop is run at N = 18 only.
     - major
     - Release 1.2.
     - Pending.
   * - W10
     - The printed static phase error is a snapshot of a slow tail.
     - minor
     - Release 1.2.
     - Pending.
   * - W11
     - Supply tones near and below the loop bandwidth reach clk_out by the
       ring's path and by the divider's delay, which nearly cancel at one
       band and corner.
     - major
     - Release 1.3.
     - Row sideband_tones, on the open list with its figure.
   * - W12
     - CI's CPU would need more than 120 minutes on a 2-core machine of the
       slower kind.
     - major
     - Release 1.1. The planted pump fault aimed at a pump bench and the
       ring PMOS body fault at a pushing bench, the spur search started
       from the typical corner's balanced skews, the loop's probes and
       closed run shortened, the oscillator, divider_low and model decks
       cut, KLU in the transient decks (``doc/ci_time.md``).
     - ``.ci/run`` on a clean clone, its CPU by ``/usr/bin/time``
       (``doc/ci_time.md``).
   * - W13
     - The regulator's start-up and load steps are never judged, so the
       decap fault is not caught.
     - major
     - Release 1.3.
     - Fault regulator_decap_open, a listed miss.
   * - W14
     - At ss, 1.71 V, −40 °C the ring's gain reaches 2.75 GHz/V and the
       phase margin 45.2°; no crossing ran through the model.
     - major
     - Pump current follows VCTRL over a replica threshold; the loop sees
       C2 = C1/20.
     - Row phase_margin_slow_cold.
   * - W15
     - README and datasheet tables gave the loop figures of the circuit
       before the tracking pump and new filter.
     - minor
     - Tables regenerated from CI's run of 6e91d27.
     - ``make datasheet`` on that run.
