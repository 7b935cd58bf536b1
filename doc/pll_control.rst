.. ----------------------------------------------------------------------------
.. pll_control.rst  planned behaviour of the control logic
.. ----------------------------------------------------------------------------

==========================================
pll_control: planned behaviour (not built)
==========================================

1. Function
===========

pll_control is the SystemVerilog logic of release 0.2. It runs on ref in one
clock domain and holds the start-up sequencer, band search, lock and
loss-of-lock detection, the capture of band and DAC codes, and the register
block. It is not built yet. This page holds the rules that its design must
keep, so that they are not lost before it is written.

2. Sequence
===========

After reset the sequence is bias, wake (vco on, VCTRL precharged from the
DAC), divider start on a ref edge, band search, acquire and locked. Standby
can be entered from any state, and the regulator and ring are off in standby.

Band search starts at mid band. After 64 cycles it decides only on 8 agreeing
strobes, stepping to a faster band on above_high and to a slower band when
VCTRL is below tap 5 (DAC at tap 5). A reversal, or an end band still out of
window, sets cal_fail. Lock is 16 consecutive in_window cycles, and loss of
lock is 4 out-of-window cycles while locked. At lock a 4-step search on
above_dac captures VCTRL as a DAC code, after which the comparators stop
strobing.

3. Rules from the second review
===============================

The rules below must hold in the design and each needs a case in the
self-checking bench.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Case
     - Rule
   * - S1
     - At cold start, precharge and band search wait until the ladder and
       its RC filter have settled (at least 3.5 time constants of the
       filter, counted in ref cycles). The ladder itself stays powered in
       standby.
   * - S2
     - A valid flag is cleared on reset and on a ratio write, and set on
       capture. Wake reloads band and code and goes to acquire only when the
       flag is set, and searches otherwise. In acquire the comparators are
       strobed, and a search starts after a timeout without lock.
   * - S3
     - in_window is sampled once a ref cycle as the registered flag of the
       pfd, which any wide up or down pulse clears for that cycle.
   * - S4
     - A band is accepted only with VCTRL at or below tap 9 (0.65 VDD), so
       that the 15 to 22% slowing of the ring from −40 °C and 1.89 V to
       125 °C and 1.71 V at tt (bench ``oscillator``, schematic) leaves VREG
       within its 1.41 V limit at 1.71 V. Between taps 5 and 9 each band
       still tunes 27 to 35%, above the band step of 1.17 to 1.26.
