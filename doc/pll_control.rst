.. ----------------------------------------------------------------------------
.. pll_control.rst  datasheet page of the control logic
.. ----------------------------------------------------------------------------

===========================================
pll_control: control logic of didfabricpll
===========================================

1. Function
===========

pll_control (``rtl/pll_control.sv``) is the synthesisable SystemVerilog logic
that runs didfabricpll. It holds the start-up sequencer, the band search
driven by the window comparator, lock and loss-of-lock detection, the capture
of the band and DAC codes at lock, and a register block. It has one clock
domain, the 50 MHz reference, and every code and control that it drives into
the analog blocks comes straight from a flip-flop on the rising reference
edge, so none of them can glitch.

In normal operation the logic waits for the ladder filter to settle after
reset, turns the analog blocks on with VCTRL precharged from the DAC, starts
the divider, searches for a band whose lock voltage lies between taps 5 and 9
of the ladder, waits for 16 consecutive in-window cycles, and then captures
VCTRL as a 4-bit DAC code. From then on the comparators are not strobed. In
standby the regulator and ring are off, and band and code are kept, so a wake
reloads them, precharges VCTRL to the captured code and goes straight to
acquire without a band search.

The reference input is called ``reference_clock`` because ``ref`` is a
SystemVerilog keyword.

2. Sequence
===========

2.1 Start-up and wake
---------------------

After reset the logic holds every analog block off for 1024 reference cycles
(20.48 µs) while the ladder and its RC filter settle (rule S1). The ladder is
powered from VDD whatever the logic does, and it stays powered in standby, so
this wait runs once after reset and never on a wake. It then asserts enable
and precharge together for 20 cycles (0.40 µs), with the divider held by
reset_b and the DAC at the precharge code. The bias cell, regulator, ring,
pump, comparators and precharge buffer all take the analog top's one enable
port, so the bias step and the vco wake of the architecture are one state.
On the edge that ends the wake, precharge falls and reset_b rises together,
so the divider starts on a reference edge with VCTRL released at the
precharged voltage.

The precharge code is the captured code when a valid capture is kept and no
search is owed, and tap 7, the middle of the acceptance range, otherwise. The
band at wake is the captured band, or band 4 for a search. The overrides of
the control register replace either with the band and dac registers.

2.2 Band search
---------------

A search starts at band 4 (mid band), with the DAC at tap 5. After each band
is set the loop runs for 64 cycles before any strobe. The window check then
strobes both comparators once every other cycle and classes each result as
above (VCTRL above tap 12), below (VCTRL below tap 5) or inside. A step is
taken only on 8 agreeing strobes: above steps to the next faster band and
below to the next slower one. On 8 agreeing inside strobes the DAC moves to
tap 9 and the acceptance check (rule S4) strobes again: 8 agreeing strobes
above tap 9 step to a faster band, and 8 at or below it accept the band.

When 32 strobes of a check pass without 8 that agree, VCTRL sits on a
threshold within the noise of the taps (the supply tone of rule R5). The
window check then counts the band as inside and the acceptance check accepts
it, because either edge in doubt still leaves VCTRL inside the lock window. A
band step therefore always needs 8 agreeing strobes.

A reversal of direction, a step beyond band 0 or band 7, or an end band still
outside taps 5 to 9 sets cal_fail and enters the fail state, in which enable,
precharge, strobe, reset_b and locked are all low, so the ring and regulator
are off and no wrong clock reaches the fabric. The fail state is left by a
calibrate command, by standby or by reset.

2.3 Acquire, lock and capture
-----------------------------

In acquire the comparators are quiet and the logic counts in_window, which
it samples once a reference cycle (rule S3). Lock is 16 consecutive in-window
samples. If no lock comes within 128 cycles (2.56 µs) the comparators are
strobed at tap 5 and tap 12: 8 agreeing strobes out of the window start a
band search, and otherwise acquire runs again, up to three time-outs, after
which a search starts anyway.

At lock, locked is asserted and a 4-step successive search on above_dac finds
the highest tap below VCTRL, which becomes the captured code together with
the band in use, and the valid flag is set. The comparators then stop
strobing. Loss of lock is 4 consecutive out-of-window samples while locked.
It clears locked, sets the sticky lost_lock flag and starts recovery, in
which the comparators are strobed at taps 5 and 12. A relock (16 in-window
samples) captures again. VCTRL out of the window for 8 agreeing strobes, or
128 cycles without relock, starts a band search.

The logic learns nothing of VCTRL while locked. A reloaded band that still
locks with VCTRL outside taps 5 to 9 is therefore kept until lock is lost.

2.4 Standby, commands and the valid flag
----------------------------------------

Standby (the ``standby`` pin, or the control register's enable cleared)
enters the standby state from any state except the ladder wait, with enable,
precharge, strobe, reset_b and locked low. Band and DAC outputs hold their
codes. A calibrate command or an accepted ratio write restarts a running loop
with a band search, and in standby or during the wake it leaves a search owed
for the next wake. The valid flag is cleared by reset, by an accepted ratio
write, by cal_fail and by the start of any band search, and is set by a
capture (rule S2).

The states and the outputs that each one drives are given below. The state
number is readable in the status register.

.. list-table::
   :header-rows: 1
   :widths: 6 18 8 9 8 8 8 35

   * - Code
     - State
     - enable
     - precharge
     - reset_b
     - strobe
     - locked
     - Left when
   * - 0
     - standby
     - 0
     - 0
     - 0
     - 0
     - 0
     - standby and the enable bit allow a wake
   * - 1
     - ladder wait
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1024 cycles after reset
   * - 2
     - wake
     - 1
     - 1
     - 0
     - 0
     - 0
     - 20 cycles, to acquire or to a search
   * - 3
     - dwell
     - 1
     - 0
     - 1
     - 0
     - 0
     - 64 cycles in the band
   * - 4
     - window check
     - 1
     - 0
     - 1
     - pulses
     - 0
     - a step, or the acceptance check
   * - 5
     - acceptance check
     - 1
     - 0
     - 1
     - pulses
     - 0
     - a faster band, or acquire
   * - 6
     - acquire
     - 1
     - 0
     - 1
     - 0
     - 0
     - lock, or the 128-cycle time-out
   * - 7
     - time-out check
     - 1
     - 0
     - 1
     - pulses
     - 0
     - lock, a search, or acquire again
   * - 8
     - capture
     - 1
     - 0
     - 1
     - 4 pulses
     - 1
     - the code is found, or lock is lost
   * - 9
     - locked
     - 1
     - 0
     - 1
     - 0
     - 1
     - 4 out-of-window samples
   * - 10
     - recovery
     - 1
     - 0
     - 1
     - pulses
     - 0
     - relock, or a search
   * - 11
     - fail
     - 0
     - 0
     - 0
     - 0
     - 0
     - calibrate, standby or reset

3. Interfaces
=============

3.1 Ports
---------

The ports of pll_control are listed below. Each bus bit k drives the analog
top's single net of the same name and number (``ratio[0]`` drives
``ratio0``, ``band[2]`` drives ``band2``).

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Dir
     - Width
     - Function
   * - reference_clock
     - in
     - 1
     - 50 MHz reference (ref), the only clock
   * - reset_n
     - in
     - 1
     - asynchronous reset, active low; asserts at once, releases through two
       flip-flops
   * - standby
     - in
     - 1
     - asynchronous standby request, two-stage synchroniser
   * - in_window
     - in
     - 1
     - registered lock-window flag of the pfd, launched on the falling
       reference edge and sampled once on the next rising edge
   * - above_high
     - in
     - 1
     - comparator output, VCTRL above v_high (tap 12), two-stage synchroniser
   * - above_dac
     - in
     - 1
     - comparator output, VCTRL above v_dac, two-stage synchroniser
   * - address
     - in
     - 3
     - register address
   * - write_data
     - in
     - 8
     - register write data
   * - write_enable
     - in
     - 1
     - write strobe, taken on the rising reference edge
   * - read_data
     - out
     - 8
     - register read data, combinational from address
   * - ratio
     - out
     - 5
     - divider ratio N and pump current, 10 to 18
   * - band
     - out
     - 3
     - band code, band 0 slowest
   * - r_select
     - out
     - 2
     - filter setting: 0 for N = 10 to 11, 1 for 12 to 13, 2 for 14 to 15,
       3 for 16 to 18
   * - dac
     - out
     - 4
     - ladder tap for v_dac and precharge
   * - enable
     - out
     - 1
     - bias, regulator, ring, pump, comparators and precharge buffer on
   * - precharge
     - out
     - 1
     - filter R bypassed and VCTRL driven from v_dac
   * - strobe
     - out
     - 1
     - comparator strobe, one-cycle pulses
   * - reset_b
     - out
     - 1
     - divider start, low holds the divider
   * - locked
     - out
     - 1
     - lock detect

in_window is not synchronised, because the pfd launches it from a kit
flip-flop on the falling reference edge, half a period before the logic
samples it. The stock flow must therefore constrain it as an input that
arrives 10 ns plus the pfd's clock-to-output delay after the rising edge.

After reset the outputs are ratio 18, band 4, r_select 3, dac 7, and enable,
precharge, strobe, reset_b and locked low. A write in the two cycles after
reset_n rises is lost, because the logic is still held in reset by the
synchroniser.

3.2 Strobe
----------

The strobe is a registered pulse, high for one reference cycle and low for at
least one, so the comparators are strobed at most every other cycle (25 MHz).
Each latch evaluates on the strobe's rising edge, a clock-to-output delay
after the rising reference edge, keeps its decision through its own set-reset
latch, and resets during the low cycle. A gated copy of ref would need the
kit's clock-gating cell (sky130_fd_sc_hd__dlclkp) and would put a second
clock tree on an analog port of the stock flow. The registered pulse is
glitch-free by construction, is timed like every other output, and gives
each latch 20 ns to decide and 20 ns to reset. A result is read two cycles
after its strobe, through the synchroniser, and results still in flight are
dropped whenever the state changes.

3.3 Registers
-------------

The register map is given below. Addresses 6 and 7 read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 14 56

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0
     - control
     - 0
     - 1
     - enable; 0 acts as standby
   * -
     -
     - 1
     - 0
     - calibrate; writing 1 starts a band search, reads 0
   * -
     -
     - 2
     - 0
     - band_override; the band register replaces every search
   * -
     -
     - 3
     - 0
     - dac_override; the dac register is the precharge code at wake
   * - 1
     - ratio
     - 4:0
     - 18
     - N; a write outside 10 to 18, or with bits 7:5 set, is refused and
       sets bad_write; an accepted write clears valid and starts a search
   * - 2
     - band
     - 2:0
     - 4
     - write: the manual band; read: the band in use
   * - 3
     - dac
     - 3:0
     - 7
     - write: the manual precharge code; read: the DAC code in use
   * - 4
     - status
     - 0
     - 0
     - locked
   * -
     -
     - 1
     - 0
     - lost_lock, sticky; writing 1 clears it
   * -
     -
     - 2
     - 0
     - cal_fail; cleared when a search starts
   * -
     -
     - 3
     - 0
     - bad_write, sticky; writing 1 clears it
   * -
     -
     - 7:4
     - 1
     - state code (section 2.4)
   * - 5
     - capture
     - 3:0
     - 7
     - captured DAC code, the tap below VCTRL at lock
   * -
     -
     - 6:4
     - 4
     - captured band
   * -
     -
     - 7
     - 0
     - valid; a write to this register, or to address 6 or 7, sets bad_write

4. Timing parameters
====================

The numbers that the sequence uses are module parameters, given below with
their reasons.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Parameter
     - Cycles
     - Reason
   * - SETTLE_CYCLES
     - 1024
     - 20.48 µs, 8.2 time constants of the ladder filter at its slowest
       (section 5, S1)
   * - WAKE_CYCLES
     - 20
     - 0.40 µs for bias and regulator wake (0.3 µs in the relock budget)
       with precharge in parallel
   * - DWELL_CYCLES
     - 64
     - loop settling in a new band before the first decision
   * - AGREE_STROBES
     - 8
     - agreeing strobes for a decision (R5)
   * - DECISION_STROBES
     - 32
     - strobes after which a check without agreement counts as inside
   * - DAC_SETTLE
     - 2
     - cycles between a DAC change and the next strobe
   * - LOCK_CYCLES
     - 16
     - consecutive in-window samples for lock
   * - UNLOCK_CYCLES
     - 4
     - consecutive out-of-window samples for loss of lock
   * - ACQUIRE_CYCLES
     - 128
     - acquire and recovery time-out, 2.56 µs, above the 1.8 µs of settling
       from one DAC step and lock detect in the relock budget
   * - ACQUIRE_TRIES
     - 3
     - time-outs in window before a search starts anyway

5. Rules from the second review
===============================

Each rule of the second design review, how the logic meets it and the bench
case that covers it are given below. The cases are in section 6.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Rule
     - How it is met
     - Covered by
   * - S1
     - Precharge and the band search wait 1024 cycles after reset. The
       ladder filter's slowest time constant is 333 squares of res_high_po
       (RTOP beside the rest of the ladder) at 317 Ω a square, +12.5% for
       high R and +6% at 125 °C, about 126 kΩ, against the 2200 µm² gate of
       CF at its oxide capacitance with 10% margin, 20 pF: 2.5 µs. The
       typical figure is about 1.9 µs. The wait is 8.2 slow time constants,
       above the 3.5 that the rule asks. The ladder stays powered in
       standby, so no wait runs on a wake.
     - ``cold_start``: nothing turns on before 3.5 time constants, and every
       tap is within 2 mV of its final value at precharge and at the first
       strobe.
   * - S2
     - The valid flag is cleared on reset, on an accepted ratio write, on
       cal_fail and when a search starts, and set on capture. A wake reloads
       band and code only with valid set and no search owed, and otherwise
       searches from band 4 with VCTRL at tap 7. Acquire strobes the
       comparators at its time-out and searches when VCTRL is out of the
       window.
     - ``wake_stale_band`` (lock at N = 10, ratio 18 written in standby,
       wake searches and locks at 900 MHz), ``standby_before_first_lock``,
       ``wake_reload``, ``acquire_timeout``.
   * - S3
     - in_window is the pfd's registered flag, launched on the falling
       reference edge, and the logic samples it once on each rising edge.
       Any sample low restarts the count of 16.
     - ``wide_pulse``: one wide cycle in every 12 never gives lock, lock
       comes exactly 16 clean cycles after the last wide one, three wide
       cycles keep lock and four lose it.
   * - S4
     - A band is accepted only after 8 agreeing strobes at or below tap 9,
       and 8 above tap 9 step to a faster band.
     - ``band_drift``: at −40 °C and 1.89 V band 4 would lock at tap 11, the
       search takes band 5, and the lock holds through a drift to 125 °C and
       1.71 V with the ring 22% slower.

6. Verification
===============

6.1 Plant model
---------------

The self-checking bench closes its loops around ``model/plant.py``, a
behavioural plant that stands for the analog blocks, one reference period a
step. The ring follows f = f_band · (VREG / V_tap5)^S with VREG following
VCTRL up to the regulator's dropout limit (VDD − 0.30 V) after a 0.3 µs wake.
The bands step by a constant ratio, and S is taken from band 0 at tap 5 and
band 7 at tap 12. The pump (N · 0.9 µA) drives the series-RC filter of the
chosen r_select setting for the width of the phase error, which is held
within one reference period. in_window is cleared by any pulse wider than
1 ns, the comparators compare VCTRL (with 1 mV of noise) against ratiometric
taps behind the ladder filter, a supply tone can ride on the taps, precharge
pulls VCTRL to the DAC tap with a 50 ns time constant, and standby stops the
ring and holds VCTRL. The figures are named parameters of one corner, taken
from the oscillator bench of release 0.1 (schematic, CI run of commit
d79e925), as given below. The band step is the middle of the measured
ratios of adjacent bands. ``from_corner`` builds the same parameters from a
``model.parameters.Corner`` once the model bench measures the band curves;
the bench does not use that path yet.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 14 10

   * - Plant corner
     - VDD (V)
     - Band 0 at tap 5 (MHz)
     - Band 7 at tap 12 (MHz)
     - Band step
     - S
   * - tt
     - 1.80
     - 264.3
     - 1553
     - 1.205
     - 2.12
   * - ss_hot
     - 1.71
     - 177.9
     - 1103
     - 1.218
     - 2.02
   * - ff_cold
     - 1.89
     - 410.1
     - 2168
     - 1.188
     - 2.09

6.2 Self-checking bench
-----------------------

Bench ``logic`` (``benches/logic/run.py``, cocotb 2.1.0 on Icarus 13) runs
the cases below and prints failures, the failed checks, and cases. Every case
also checks that no output is unknown, that the strobe pulses only in search,
capture, time-out and recovery states and never while locked or disabled,
that precharge comes only with enable and the divider held, that the divider
starts on the edge that ends precharge, that no strobe follows a band change
within 64 cycles, and that each search step is one band towards the target.

The results below are from ``signoff sim signoff/didfabricpll.toml logic`` on
commit 0d993e2 (RTL around the plant model, tt plant unless the case says
otherwise): failures = 0, cases = 20, 457 checks, cpu_s = 21.9. Lock times
count from a few cycles after reset release and include the 20.48 µs ladder
wait, unless the case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - Case
     - What must happen
     - Result
   * - lock_n10, lock_n14, lock_n18
     - search from band 4, lock at N · 50 MHz within 0.2%, band accepted
       between taps 5 and 9, capture of the tap below VCTRL, r_select by N,
       no strobe while locked
     - bands 3, 4 and 6, VCTRL 1.064, 1.143 and 1.079 V, locked at 25.4,
       23.7 and 27.5 µs
   * - lock_range_ss_hot, lock_range_ff_cold
     - lock at N = 10 and 18 with the plant at the two extremes
     - ss_hot bands 4 and 7, ff_cold bands 1 and 4
   * - band_edge
     - start band's lock voltage exactly on tap 5, tap 9 and tap 12 (R2)
     - locks in band 4, 4 and 5, at most one step, no cal_fail
   * - supply_tone_overlap
     - 50 mVpp 20 MHz supply tone on the taps unfiltered, target 2 mV above
       tap 5 and tap 9 (R5)
     - strobes split by the tone, no step, no cal_fail, lock in band 4
   * - calibration_fails_end_band
     - ring at 0.3 of its speed: search to band 7, cal_fail, outputs safe
       for 300 cycles, no valid capture; calibrate with the ring restored
       locks and clears cal_fail
     - bands 4, 5, 6, 7, then cal_fail; relock in band 6
   * - calibration_fails_reversal
     - bands 5 to 7 made 60% faster (a gap): one step up, reversal, cal_fail,
       outputs safe
     - bands 4, 5, then cal_fail
   * - wake_stale_band
     - S2, as in section 5
     - band 3 at N = 10, band 6 at N = 18 after the wake search
   * - standby_before_first_lock
     - standby in mid-search, outputs safe, wake precharges to tap 7 in
       band 4 and searches
     - locked 7.0 µs after wake
   * - wake_reload
     - wake reloads band and code, goes to acquire without a search
     - relock 0.78 µs after standby exit
   * - acquire_timeout
     - ring 55% slower during standby so the kept band can't reach N = 10;
       no strobe in acquire before the time-out, strobes then, search
     - search after 148 cycles, lock in band 7
   * - cold_start
     - S1, as in section 5
     - first enable at 20.6 µs (3.5 τ is 8.75 µs), taps within 0.37 mV
   * - band_drift
     - S4, as in section 5
     - band 5 at 1.194 V; at 125 °C and 1.71 V VCTRL 1.343 V against the
       1.41 V limit, where band 4 would need 1.466 V
   * - loss_of_lock
     - a 3% step of the ring loses lock and relocks in place with lost_lock
       sticky; a 30% step leaves the window and a search follows at least
       8 strobes
     - relock in band 4, then band 6 after the search
   * - refused_writes
     - ratios 9, 19, 0, 31 and 0x4E refused with bad_write, 10 and 18
       taken, writes to addresses 5 to 7 flagged, a ratio write clears valid
       and searches, a refused write keeps the lock
     - all as stated; lock at N = 17 in band 5
   * - reset_mid_search
     - reset in band 5 of a search: outputs safe at once, reset codes, the
       ladder wait again, lock
     - locks again after the wait, in band 6
   * - wide_pulse
     - S3, as in section 5
     - lock 18 cycles after the last wide cycle (16 clean samples and the
       two-cycle sampling latency)
   * - control_register
     - enable bit as standby, relock without search, calibrate searches
       from band 4, manual band and code at wake
     - all as stated

6.3 Reset test
--------------

Bench ``reset`` (``benches/logic/reset_bench.sv`` in Icarus) resets
pll_control from power-up with the analog inputs unknown, reads every
register through the ladder wait, the wake and the search, resets again
between clock edges in mid-search, and counts the output bits ever seen
unknown. ``signoff sim signoff/didfabricpll.toml reset`` on commit 0d993e2
gave unknown_outputs = 0 over 1310 samples of all 30 output bits.

6.4 Planted fault
-----------------

The planted fault ``band_search_wrong_way`` swaps the two band steps of the
window check. Applied to a copy of commit 0d993e2, the logic bench gave
failures = 80, with 14 of the 20 cases failing.

6.5 Lint and synthesis
----------------------

Verilator 5.046 (``--lint-only -Wall``) reports nothing, and Yosys 0.69
(``read_slang``, ``synth -top pll_control``, ``check -assert``) passes, by
``make logic-lint``. A generic mapping onto sky130_fd_sc_hd at tt by Yosys and
ABC, outside the stock flow, gives 98 flip-flops and 5549 µm² of cells. The
stock OpenROAD flow (sky130hd, slow and fast corners with a 5% derate) is
run by ``make flow`` and the bench ``flow``; its settings and figures are in
``doc/flow.md``.

7. Limits
=========

The bench judges the RTL against a behavioural plant, not the transistors.
The search and lock times in section 6.2 are those of the plant model. The
logic runs against the transistors in the wake bench only (``d_cosim``,
from standby exit to lock detect at tt, ``doc/wake.md``); the band search
and the capture have not run against the transistor loop.
