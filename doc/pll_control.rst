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
of the band and DAC codes at lock, a register block and a watchdog of the
reference. Every code and control that it drives into the analog blocks
comes straight from a flip-flop on the rising reference edge, so none of
them can glitch.

The logic runs on the 50 MHz reference through one kit clock gate
(``sky130_fd_sc_hd__dlclkp_1``, instanced in the RTL), which stops the clock
in standby and in the fail state. Only the standby synchroniser and the gate
itself run on the reference clock directly (section 2.6). A second clock,
the divider's output ``feedback``, runs only the watchdog, which sees the
reference stop while the loop runs (section 2.7).

In normal operation the logic waits for the ladder filter to settle after
reset, turns the analog blocks on with VCTRL precharged from the DAC, starts
the divider, searches for a band whose lock voltage lies between taps 5 and 9
of the ladder, waits for 16 consecutive in-window cycles, and then captures
VCTRL as a 4-bit DAC code. From then on the comparators are not strobed. In
standby the regulator and ring are off and the logic's clock is stopped, and
band and code are kept, so a wake reloads them, precharges VCTRL to the
captured code and goes straight to acquire without a band search. The
capture after that lock judges the reloaded band against the window.

The reference input is called ``reference_clock`` because ``ref`` is a
SystemVerilog keyword.

2. Sequence
===========

2.1 Start-up and wake
---------------------

Before the first wake after reset the logic holds every analog block off for
1024 reference cycles (20.48 µs) while the ladder and its RC filter settle
(rule S1). The ladder is powered from VDD whatever the logic does, and it
stays powered in standby, so this wait runs once after reset and never on a
later wake. When standby is asked at reset the logic goes to standby within
a few cycles, stops its clock, and runs the wait on its first wake instead,
because it cannot know how long the ladder was powered before. A standby
during the wait ends it, and the next wake runs it again in full.

The wake then asserts enable and precharge together for 20 cycles
(0.40 µs), with the divider held by reset_b and the DAC at the precharge
code. The bias cell, regulator, ring, pump, comparators and precharge buffer
all take the analog top's one enable port, so the bias step and the vco wake
of the architecture are one state. On the edge that ends the wake, precharge
falls and reset_b rises together, so the divider starts on a reference edge
with VCTRL released at the precharged voltage.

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
calibrate command, by standby or by reset. A band that passes the window but
never locks also ends there (section 2.5).

2.3 Acquire, lock and capture
-----------------------------

In acquire the comparators are quiet and the logic counts in_window, which
it samples once a reference cycle (rule S3). Lock is 16 consecutive in-window
samples. If no lock comes within 128 cycles (2.56 µs) the comparators are
strobed at tap 5 and tap 12: 8 agreeing strobes out of the window end the
round and start a band search, and otherwise acquire runs again, up to three
time-outs, after which the round ends and a search starts anyway.

At lock, locked is asserted and a 4-step successive search on above_dac finds
the highest tap below VCTRL, which becomes the captured code together with
the band in use, and the valid flag is set. The comparators then stop
strobing. Loss of lock is 4 consecutive out-of-window samples while locked.
It clears locked, sets the sticky lost_lock flag and starts recovery, in
which the comparators are strobed at taps 5 and 12. A relock (16 in-window
samples) captures again. VCTRL out of the window for 8 agreeing strobes, or
128 cycles without relock, ends the round and starts a band search.

locked is the opening signal of the clk_out gate in the output buffer, so it
is high only in the capture and locked states with the loop in lock. When
the logic leaves lock for a reason of its own (standby, a command, a judged
band, a stopped reference), locked falls first and the logic stays one more
reference cycle in its state, so enable, band and ratio hold while the
gate closes in clk_out's own clock. Only a loss of lock, where the loop has
already left lock, goes to recovery on the same edge.

2.4 Judging a reloaded band
---------------------------

A band reloaded from a valid capture was chosen at another supply and
temperature, so its capture after lock is judged (rule W3). The rule is
exact as follows:

* A band is kept when acquire is entered at the end of a wake with a valid
  capture and no search owed, and band_override is clear. It stays kept
  through relocks in that band until a search starts, and is never kept
  under band_override.
* When the capture after a lock in a kept band returns a code below 5
  (VCTRL below tap 5), the band steps to the next slower band. When it
  returns a code of 9 or more (VCTRL above tap 9, the limit of rule S4), the
  band steps to the next faster band. A code from 5 to 8 keeps the band.
* The step is a search step. locked falls a cycle ahead of it, the valid
  flag is cleared, and the new band gets the dwell, the window check and the
  acceptance check of section 2.2, with the direction of the step, so a
  reversal ends in cal_fail.
* A kept band 0 with a code below 5, or a kept band 7 with a code of 9 or
  more, ends in the fail state with cal_fail, as a search does at an end
  band.

2.5 Failed rounds
-----------------

A band can pass the window and the acceptance check and still never lock,
for example with a static phase offset that keeps every pfd pulse wide. Each
round of search and acquire then ends in a new search that finds the same
band. The logic counts the searches since the last lock, and when the round
of the third search in a row ends without a lock it sets cal_fail and enters
the fail state instead of a fourth search (SEARCH_TRIES). A lock, a
calibrate command, an accepted ratio write of a new N and a wake clear the
count. Under band_override each round acquires again in the manual band and
counts in the same way.

The worst case is three rounds of the longest search and three acquire
time-outs each. A window or acceptance check takes at most 68 cycles (32
strobes, one every other cycle, after the DAC settles), so one band of a
search takes at most 64 + 68 + 68 = 200 cycles and a search at most four
bands, 800 cycles. Acquire takes at most 3 × (128 + 68) = 588 cycles. Three
rounds take at most 4,164 reference cycles, 83.3 µs, from the start of the
first search to cal_fail.

2.6 Standby and the clock gate
------------------------------

Standby (the ``standby`` pin, or the control register's enable cleared)
enters the standby state from any state, with enable, precharge, strobe,
reset_b and locked low. Band and DAC outputs hold their codes. A calibrate
command or an accepted ratio write of a new N restarts a running loop with a
band search, and in standby or during the wake it leaves a search owed for
the next wake. A write of the N already in use changes nothing. The valid
flag is cleared by reset, by an accepted ratio write of a new N, by cal_fail
and by the start of any band search, and is set by a capture (rule S2).

The gated clock runs whenever a register could change. The gate's enable is
asserted while the reset synchroniser has not released the logic, while a
register write is on the port (write_enable, taken on the same rising edge
as the write itself), and in every state but two settled ones: standby with
standby still asked, and the fail state with standby not asked. A state
counts as settled only once enable has fallen and the watchdog is held
reset and quiet. The clock therefore stops about two cycles after the loop
is off, and each write in standby opens it for the cycle of the write, so
the control register's enable bit wakes the logic and a ratio or band
written in standby reaches its port.

Exactly three cells stay clocked by the reference in standby, and they are
what a wake needs:

* the two flip-flops of the standby synchroniser, because the ``standby``
  pin is asynchronous and must be synchronised before it may open the gate;
* the clock gate ``clock_gate`` (sky130_fd_sc_hd__dlclkp_1), whose latch
  takes the enable in every low phase of the reference.

Nothing else is needed. A write opens the gate through write_enable, which
the fabric launches from a reference-clocked register. A reset clears the
reset synchroniser asynchronously, which opens the gate, so the reset
synchroniser runs on the gated clock and stops once it has released the
logic. The watchdog's flip-flops are clocked by feedback, which does not run
with the divider held, and are held reset. In the routed block this is 2
flip-flops of 122 and 1 clock gate (``doc/flow.md``). The flow builds its
clock tree on the gated clock and on feedback only, so these three cells
take the reference port itself and no clock buffer runs in standby. Bench
``standby`` simulates the flow's netlist after clock tree synthesis in the
kit's cells, in ngspice: pll_control draws 1.14 µA in standby at tt
(commit e8f0e97, ``doc/standby.md``).

2.7 Reference watchdog
----------------------

If the reference stops while the loop runs, the detector's down output stays
on, VCTRL drains and no reference-clocked register can act. The watchdog,
clocked by feedback, which runs on with the ring, then clears locked and
makes lost_lock read 1. Both read it directly, so the combinational read port
shows it with the reference stopped.

Two signals cross from the gated reference domain on the falling reference
edge, half a period away from the rising feedback edge at lock, and each
passes two feedback flip-flops. A free toggle changes on every falling edge.
In lock feedback runs at the reference rate, so the toggle is seen to change
on every feedback cycle. Out of lock feedback can be slower than the toggle
and alias it, so a handshake is used there as well: a request follows the
inverse of the acknowledge that the feedback side returns through two
reference flip-flops, so each change waits until the last one was taken and
none is lost. A feedback cycle in which neither has changed is quiet. The
watchdog trips after WATCHDOG_LOCKED_CYCLES (4) quiet cycles while locked,
synchronised into the feedback domain, is high, and after WATCHDOG_CYCLES
(16) quiet cycles otherwise. With the two synchroniser stages and the
compare, it trips at most 7 feedback cycles after the last falling reference
edge in lock, and at most 19 out of lock.

The watchdog trips falsely only when a run of unchanged samples reaches its
limit with the reference running. In lock that needs feedback above 150 MHz
(three feedback periods within the 20 ns for which the toggle holds), three times the lock
rate. Out of lock the toggle resets the count at least every few cycles
while feedback is above 50 MHz, and below that the handshake returns within
3 feedback and 3 reference cycles, well inside 16.

In time, 7 feedback cycles at lock are about 140 ns at 50 MHz, but the
drained VCTRL slows the ring: in the plant case at tt, N = 18, the trip came
220 ns after the reference stopped, with feedback at 23 MHz (section 6.2).
Out of lock the slowest feedback of a running loop is about 10 MHz (band 0
at tap 5 at ss_hot, N = 18), where 19 cycles take 1.9 µs.

The watchdog is held reset from one reference cycle after reset_b falls
until one cycle after it rises. It draws nothing in standby, and its flag
outlives the locked register that it masks, so locked cannot glitch high
when the flag clears. When the reference returns, the gated domain sees the
flag through two flip-flops, sets lost_lock, leaves lock as in section 2.3,
and wakes again: precharge to the captured code and acquire when a valid
capture is kept, or a search otherwise. No reset is needed.

2.8 States
----------

The states and the outputs that each one drives are given below. The state
number is readable in the status register. In every state from dwell to
recovery a watchdog trip leads, once the reference is back, to the wake
(section 2.7).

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
     - standby and the enable bit allow a wake, to the ladder wait when it
       has not run since reset; clock stopped
   * - 1
     - ladder wait
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1024 cycles, to the wake; or standby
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
     - the code is found, lock is lost, or a reason to leave lock (one
       cycle with locked low first)
   * - 9
     - locked
     - 1
     - 0
     - 1
     - 0
     - 1
     - 4 out-of-window samples, a judged band out of the window, or a
       reason to leave lock (one cycle with locked low first)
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
     - calibrate, standby or reset; clock stopped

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
     - 50 MHz reference (ref); reaches all but the standby synchroniser
       through the clock gate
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
   * - feedback
     - in
     - 1
     - the divider's output, the divided clock; clocks the reference
       watchdog only, held low by the divider while reset_b is low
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
     - lock detect, the opening signal of the clk_out gate; a flip-flop
       masked by the watchdog's flag

in_window is not synchronised, because the pfd launches it from a kit
flip-flop on the falling reference edge, half a period before the logic
samples it. The stock flow must therefore constrain it as an input that
arrives 10 ns plus the pfd's clock-to-output delay after the rising edge.

After reset the outputs are ratio 18, band 4, r_select 3, dac 7, and enable,
precharge, strobe, reset_b and locked low. A write in the two cycles after
reset_n rises is lost, because the logic is still held in reset by the
synchroniser. Reset is the one way out of lock that does not release locked
a cycle ahead: it clears locked and enable together at once.

In the d_cosim wrapper ``rtl/pll_control_cosim.sv`` the input vector is
``{feedback, reference_clock, reset_n, standby, in_window, above_high,
above_dac, address[2:0], write_data[7:0], write_enable}``, bits 18 to 0, so
feedback is the first node of the deck's input list. The output vector is
``{ratio[4:0], band[2:0], r_select[1:0], dac[3:0], enable, precharge,
strobe, reset_b, locked, read_data[7:0]}``, bits 26 to 0.

3.2 Strobe
----------

The strobe is a registered pulse, high for one reference cycle and low for at
least one, so the comparators are strobed at most every other cycle (25 MHz).
Each latch evaluates on the strobe's rising edge, a clock-to-output delay
after the rising reference edge, keeps its decision through its own set-reset
latch, and resets during the low cycle. A gated copy of ref as the strobe
would put a clock tree on an analog port of the stock flow. The registered
pulse is glitch-free by construction, is timed like every other output, and
gives each latch 20 ns to decide and 20 ns to reset. A result is read two
cycles after its strobe, through the synchroniser, and results still in
flight are dropped whenever the state changes.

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
       sets bad_write; an accepted write of a new N clears valid and starts
       a search, and a write of the N in use changes nothing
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
     - lost_lock, sticky; writing 1 clears it; also reads 1 while the
       watchdog sees the reference stopped
   * -
     -
     - 2
     - 0
     - cal_fail, set by a failed search, a judged band beyond band 0 or 7,
       or the third failed round; cleared when a search starts
   * -
     -
     - 3
     - 0
     - bad_write, sticky; writing 1 clears it
   * -
     -
     - 7:4
     - 1
     - state code (section 2.8)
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
their reasons. The last two count feedback cycles, every other row reference
cycles.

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
   * - SEARCH_TRIES
     - 3
     - searches in a row without a lock before cal_fail (section 2.5)
   * - WATCHDOG_LOCKED_CYCLES
     - 4
     - quiet feedback cycles that trip the watchdog in lock (section 2.7)
   * - WATCHDOG_CYCLES
     - 16
     - quiet feedback cycles that trip the watchdog out of lock

5. Rules from the reviews
=========================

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
       standby, so the wait runs once, on the first wake after reset.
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

The findings of the review of release 1.0 that concern the logic are given
below in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Rule
     - How it is met
     - Covered by
   * - W1
     - locked opens the clk_out gate and is high only in lock. The logic
       leaves lock for a reason of its own one cycle after locked falls, so
       enable, band and ratio hold while the gate closes (section 2.3). A
       write of the N in use changes nothing.
     - ``lock_release``; every case checks that locked falls a cycle ahead
       of enable and band, reset aside.
   * - W2
     - Every flip-flop but the standby synchroniser runs on the kit's clock
       gate, closed in a settled standby or fail state; the ladder wait is
       deferred to the first wake after a reset into standby (section 2.6).
     - ``standby_clock_gated``: no gated clock edge in standby after a reset
       into standby, after writes in standby, after standby from lock and
       with the enable bit cleared; the first wake runs the ladder wait, the
       enable bit wakes. The reset test resets into standby.
   * - W3
     - The capture after a lock in a kept band is judged, and a code
       outside 5 to 8 steps the band as a search would (section 2.4).
     - ``wake_shifted_tuning`` (capture on the ff_cold curve, wake on the
       ss_hot curve), ``wake_reload_judged`` (kept band locking at tap 10.5
       and tap 4, and band 7 at tap 10.5, which ends in cal_fail).
   * - W7
     - A watchdog on feedback clears locked and sets lost_lock when the
       reference stops, and the logic wakes again when it returns (section
       2.7). The third failed round in a row ends in cal_fail (section 2.5).
     - ``reference_stopped``, ``watchdog_feedback_range``,
       ``never_in_window``; every case checks that the watchdog never trips
       with the reference running.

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
ring and holds VCTRL. With the reference stopped the detector's down output
stays on, so the pump drains VCTRL for the whole period while the ring runs
on. The bench drives the reference itself, so that a case can stop it, and
drives feedback as the divider's output, N ring periods long at the plant's
frequency while reset_b is high and low otherwise. The figures are named parameters of one corner, taken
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
the cases below on the RTL with the kit's own functional Verilog model of
the clock gate, compiled unchanged from the PDK, and prints failures, the
failed checks, and cases. Every case also checks that no output is unknown,
that the strobe pulses only in search, capture, time-out and recovery states
and never while locked or disabled, that precharge comes only with enable
and the divider held, that the divider starts on the edge that ends
precharge, that no strobe follows a band change within 64 cycles, that each
search step is one band towards the target, that locked falls a cycle ahead
of enable and band (reset aside), and that the watchdog never trips with the
reference running.

The results below are from ``signoff sim signoff/didfabricpll.toml logic`` on
commit 10dece1 (RTL around the plant model, tt plant unless the case says
otherwise): failures = 0, cases = 27, 736 checks, cpu_s = 25.5. Lock times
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
       taken, writes to addresses 5 to 7 flagged, a ratio write of a new N
       clears valid and searches, a refused write keeps the lock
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
   * - standby_clock_gated
     - W2: reset into standby, writes in standby, standby from lock and the
       enable bit cleared each stop the gated clock within 8 cycles (no
       edge in the next 200 or 300); the first wake runs the ladder wait,
       later wakes do not; the enable bit wakes the logic
     - no gated edge in any standby; first enable 1027 cycles after the
       wake; lock at N = 14 in band 4; relock 38 cycles after the enable
       bit is set
   * - lock_release
     - W1: a write of N = 18 while locked at N = 18 keeps lock, valid and
       capture with no bad_write; standby by pin and by the enable bit, and
       calibrate, drop locked a cycle ahead of enable or the search
     - all as stated, enable and the search one cycle after locked
   * - wake_shifted_tuning
     - W3: lock at N = 14 with the plant on the ff_cold curve, standby,
       wake on the ss_hot curve; must end locked with the captured code
       inside taps 5 to 9
     - band 3 kept, reloaded, out of reach, search: lock in band 6 with
       code 7
   * - wake_reload_judged
     - W3: after lock at N = 14, the ring shifted in standby so that the
       kept band locks at tap 10.5, then at tap 4; the capture steps the
       band up, then down, and the search ends locked with a code inside
       taps 5 to 9; a kept band 7 locking at tap 10.5 ends in cal_fail with
       outputs safe and no valid capture
     - band 4 to 5 (code 7), band 5 to 4 (code 6), band 7 to cal_fail
   * - reference_stopped
     - W7: the reference stopped while locked and again in a search; the
       watchdog within 7 and 19 feedback cycles of the last falling edge,
       locked low and lost_lock read through the port with the reference
       stopped, no locked for 100 cycles; the reference back: wake, relock
       without reset, lost_lock sticky
     - locked: 7 feedback cycles, 220 ns, feedback down to 23 MHz, relock
       1.46 µs after the return; searching: 19 cycles, 860 ns, lock after a
       search
   * - watchdog_feedback_range
     - W7: feedback held at 40, 50, 60, 108 and 140 MHz while locked and at
       5, 12.5, 25, 33.3, 50, 108 and 200 MHz in a search, the reference
       running: no trip
     - no trip
   * - never_in_window
     - W7: every pfd pulse wide from reset, so bands pass the window and
       none locks: cal_fail after three searches, within 3 × (900 + 3 ×
       198) cycles, outputs safe, no valid capture; calibrate with in_window
       restored locks
     - cal_fail after three searches, 2,208 cycles (44.2 µs) from the first
       search; relock in band 6

6.3 Reset test
--------------

Bench ``reset`` (``benches/logic/reset_bench.sv`` in Icarus, with the kit's
functional model of the clock gate) resets pll_control from power-up with
the analog inputs and feedback unknown, reads every register through the
ladder wait, the wake and the search with feedback running as the divider
would, resets again between clock edges in mid-search, then resets into
standby, where the gated clock stops, and counts the output bits ever seen
unknown. ``signoff sim signoff/didfabricpll.toml reset`` on commit 10dece1
gave unknown_outputs = 0 over 1415 samples of all 30 output bits.

6.4 Planted fault
-----------------

The planted fault ``band_search_wrong_way`` swaps the two band steps of the
search. Applied to a copy of commit 9333715, the logic bench gave
failures = 170, with 22 of the 27 cases failing.

6.5 Lint and synthesis
----------------------

Verilator 5.046 (``--lint-only -Wall``, with the kit's functional model as a
library and ``rtl/kit_cells.vlt`` waiving warnings inside the kit's files
only) reports nothing, and Yosys 0.69 (the kit's typical Liberty read as a
library, then ``read_slang``, ``synth -top pll_control``, ``check -assert``)
passes, by ``make logic-lint``. Synthesis in the stock OpenROAD flow
(sky130hd, slow and fast corners with a 5% derate) gives 122 flip-flops and
one clock gate in 788 cells (7,300 µm²). The flow is run by ``make flow``
and the bench ``flow``; its settings and figures are in ``doc/flow.md``.

7. Limits
=========

The bench judges the RTL against a behavioural plant, not the transistors.
The search and lock times in section 6.2 are those of the plant model. The
logic runs against the transistors in the wake bench (``d_cosim``, from
standby exit to lock detect at tt) and in one whole sequence run at tt, from
reset through the band search, lock, capture, standby, wake and relock
(``doc/wake.md``, section 5). There both captures returned the tap above
VCTRL, because the capture's first strobe comes before the ladder and the
comparator have settled. The judged reload and the watchdog have not run
against the transistor loop.

The watchdog needs the ring to keep running after the reference stops. The
drained VCTRL slows it: in the plant at tt, N = 18, the trip in lock comes
with VCTRL at 0.75 V, 0.33 V below its lock value, and the ring at 46% of
its speed. The ring and divider have been checked on transistors only down
to the lowest DAC tap (0.85 V at 1.80 V, bench divider_low), so the trip
rests on the ring running a little below that. A ring that stopped before
the trip would leave locked high with no clock.

A reset clears locked and enable together, without the cycle of section
2.3, because it acts asynchronously. The clock gate's functional model has
no delays, so the bench does not see the gate's own timing; the stock flow
times its enable as a clock-gating check (``doc/flow.md``).
