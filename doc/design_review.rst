.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their coverage
.. ----------------------------------------------------------------------------

================================
didfabricpll design review table
================================

1. Scope
========

The plan of didfabricpll was reviewed twice before circuit work, from the
specification and the plan alone. Each fault below was shown with a concrete
failing case. The first review found R1 to R9, and the second found S1 to S4.
The table gives each case, its severity, the fix or the reason for none, and
the test or run that covers it. A run named as pending is not built yet and
stands in ``signoff/pending``.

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
       corner. The model's use of the measured response and the loop's phase
       step are pending.
   * - R2
     - Taps 6 and 11 give a window of 1.17 against 15% band steps, and a
       binary-weighted bank opens a 5.5% gap near 800 MHz at ss_hot.
     - blocker
     - Window at taps 5 and 12 (ratio 1.246), and 7 graded units
       thermometer-decoded from band[2:0] in equal ratios.
     - Bench ``oscillator`` prints all 7 overlaps at every corner. The logic
       case with the target on a band edge is pending.
   * - R3
     - Two resistor settings leave the crossover-to-zero ratio spread from
       3.1 to 7.7, and N = 13 at ss_hot has 48.5° of margin.
     - major
     - Four settings of R and C1 together with R·C1 ≈ 0.46 µs and
       C2 = C1/20, built into ``loop_filter``.
     - The model's bandwidth and phase-margin rows over N = 10 to 18 are
       pending. Bench ``spur`` runs every setting.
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
     - The logic case with the tone on the taps and the model's supply-step
       relock case are pending.
   * - R6
     - Band search on every wake takes 4.94 to 6.2 µs, and the 4-step
       capture lands 0 to 36 mV low.
     - major
     - Wake reloads band and code and goes to acquire, and the relock budget
       takes a whole DAC step.
     - Model relock cases and the logic case "wake into a stale band" are
       pending.
   * - R7
     - Both latches strobing every reference cycle kick about 2.5 fC each
       onto C2, above the charge that reaches −33 dBc.
     - major
     - The comparators strobe only during band search and capture.
     - Bench ``spur`` has ``window_comparator`` connected as in lock, with
       its strobe held low.
   * - R8
     - The filter resistor alone gives 2.2 to 2.7 ps at N = 18, above its
       allotment.
     - minor
     - The jitter budget gives the resistor 3.0 ps of 5.4 ps rss.
     - The model's jitter estimate by source is pending.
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
     - The ladder side is built into ``ladder_dac``. The cold-start wait and
       its model run are pending with ``pll_control``.
   * - S2
     - Lock at N = 10, standby, ratio = 18, wake: the kept band can't reach
       900 MHz, lock is never gained, and no search starts, so the PLL never
       locks and never sets cal_fail.
     - major
     - A valid flag is cleared on reset or a ratio write and set on capture,
       wake searches unless it is set, and acquire strobes the comparators
       and searches after a timeout without lock.
     - Pending with ``pll_control`` and its self-checking bench.
   * - S3
     - A delay-cell flag that only shows the pulse width returns to
       in-window before the next reference edge, so 16 cycles with a 5 ns
       error report lock.
     - major
     - in_window is registered once a reference cycle, cleared by any wide
       up or down pulse and held through the next reference edge.
     - Built into ``pfd``. The logic case that samples it is pending.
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
       hold lock at the other extreme. The acceptance rule and its row are
       pending with ``pll_control``.
