.. ----------------------------------------------------------------------------
.. datasheet.rst  datasheet of the didfabricpll clock generator
.. ----------------------------------------------------------------------------

===========================================================
didfabricpll: supply-regulated ring PLL for a switch fabric
===========================================================

1. Description
==============

didfabricpll is an integer-N clock generator on SKY130 that clocks the
on-chip network fabric of a switch ASIC at 500 to 900 MHz from a 50 MHz
reference (N = 10 to 18). It shares a 1.8 V ±5% rail with switching logic
that fouls it, and works from −40 to 125 °C. The oscillator is a
three-stage inverter ring that runs from a regulated node, VREG. A
replica-compensated linear regulator makes VREG follow the loop filter
voltage VCTRL and keeps the supply ripple out of it, so the ring is tuned
by its supply while the fabric's noise stays off that supply.

1.1 Block diagram
-----------------

The signal path is shown below. The control logic pll_control runs on the
reference clock, sets the codes and controls of the analog blocks, and
holds the register port.

::

   ref ─► pfd ─up/down─► charge_pump ──► loop_filter ──VCTRL──► vco ──osc──► output_buffer ─► clk_out (200 fF)
           ▲   in_window  I = N·Iu         R(N), C1, C2           │  regulator + replica          │
           │      │                                               │  3-stage ring + band bank     │
           └──────┼───── feedback ◄── divider (÷N, TSPC) ◄────────┼──────────── clk_div ◄─────────┘
   bias ─► unit currents to pump, regulator, comparators, ladder  └─ vreg
   ladder_dac ─► v_dac, v_high, precharge of VCTRL
   window_comparator: VCTRL > v_high, VCTRL > v_dac ─► above_high, above_dac
          │
   pll_control (ref domain): ratio, band, r_select, dac, enable, precharge, strobe, reset_b ─► analog blocks

The tri-state phase detector (pfd) drives a current-steering charge pump
whose current is N times a unit current, which cancels the divider's 1/N
in the loop gain. The ring's gain still grows with its frequency, so the
loop filter, a series R and C1 with a shunt C2 sized so that the loop sees
C1/20 with the blocks on VCTRL, is switched with N in four settings of
equal R·C1, which keeps the crossover and the filter's zero in step. The
ring's gain is about f/(VCTRL − V0), with V0 its threshold, so it is
highest at slow and cold corners and low supply; the pump's unit current
therefore rises with VCTRL over the threshold of an LVT follower of the
ring's kind, which holds the loop gain over the corners and the window. The vco holds the
regulator, the ring and its band bank. The output buffer shifts the ring's
VREG-level outputs to VDD, drives the fabric's clock into 200 fF and feeds
a separate branch to the TSPC programmable divider. A bias cell makes the
unit currents as Vgs over a resistor of the filter's own poly, and the
pump's follower drives a resistor of the same poly, so the pump current
tracks the filter resistor. A 16-tap resistor ladder (ladder_dac)
gives the window thresholds and a DAC that precharges VCTRL, and two
strobed comparators (window_comparator) tell the logic where VCTRL lies.

1.2 Replica-compensated regulator
---------------------------------

A supply-tuned ring turns every millivolt of ripple on its supply into
frequency, and supply ripple is narrowband phase modulation of the clock,
which gives sidebands at f0 ± fn and jitter linear in the ripple amplitude.
A plain linear regulator in front of the ring rejects ripple at low
frequency, where its loop gain is high, and at high frequency, where the
decoupling capacitor on VREG holds it. In between, that large capacitor,
which the regulator needs for stability, also slows the regulator's loop,
and the ripple that the pass device lets through reaches the ring. How much
passes depends on how closely the pass device's gate follows the supply,
which is set by its C_GS against the capacitance C_X from the gate, the
amplifier's output, to ground.

The regulator of didfabricpll adds a replica. A one-eighth copy of the PMOS
pass device drives a replica load, an LVT diode that draws one eighth of
the ring's current at the same voltage, on a node of only some tens of
femtofarads. The error amplifier has two NMOS input pairs into one PMOS
mirror. The main pair compares VREG with VCTRL, and the replica pair, about
a tenth of the input transconductance, compares the replica node with
VCTRL. The replica loop is fast because its node is small, and it cancels
the ripple that the main loop, slowed by the large decoupling MOS on VREG,
misses. Both pass devices share the amplifier's output, so a correction of
the replica corrects VREG as well.

The replica also shapes the response from VCTRL to VREG. With a fast
replica loop that response has one pole at 1/(2π·k·r_vco·C_decap), where k
is the replica's share of the input transconductance and r_vco the ring's
dynamic resistance, independent of the amplifier's gain. The regulator
sits inside the PLL loop, so k is held small enough to put that pole well
above the loop's bandwidth. The supply rejection is matched to a closed
form of the regulator with the pass device's C_GS and C_X (row
supply_equation, section 8), and the model takes the measured responses of
VDD and VCTRL to VREG into its loop and sideband figures.

1.3 Normal operation
--------------------

After reset pll_control waits for the ladder's filter to settle, turns the
analog blocks on with VCTRL precharged from the DAC, and starts the divider
on a reference edge. It then searches for a band whose lock voltage lies
between taps 5 and 9 of the ladder, taking each step on 8 agreeing strobes,
counts 16 consecutive in-window cycles for lock, and captures the band and
the DAC tap below VCTRL. The comparators are not strobed in lock. In
standby the regulator and the ring are off and the codes are kept. A wake
reloads them, precharges VCTRL to the captured tap and goes straight to
acquire without a band search. The full sequence is described in
"pll_control: control logic of didfabricpll", section 2.

2. Features
===========

- 500 to 900 MHz from a 50 MHz reference, N = 10 to 18 set by register.
- Replica-compensated linear regulator between the fouled 1.8 V rail and
  the ring, with its VCTRL-to-VREG pole held far above the loop bandwidth.
- Three-stage LVT inverter ring with a 3-bit bank of seven graded MIM
  units on each node, thermometer-decoded for equal frequency steps.
- Pump current scaled with N and following the ring's gain over VCTRL,
  and a filter switched with N, for a loop bandwidth and phase margin that
  hold over N, the corners and the crossings of the ranges.
- Band search, lock and loss-of-lock detection, and capture of the band
  and the DAC code by the on-chip logic, with a register port.
- Standby with the band and code kept, and a relock that reloads them
  without a band search.
- Output buffer with a delay that moves little with VDD, into 200 fF.
- Every row judged at typical, slow and hot, and fast and cold corners of
  process, supply and temperature, with the vco simulated from its
  extracted layout.

3. Operating conditions
=======================

The conditions for which the characteristics of sections 6 to 10 are given
are listed below. They are the specification's ranges, and the corners at
which they are judged are in section 6.1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD (V)
     - 1.71
     - 1.80
     - 1.89
   * - Temperature (°C)
     - −40
     - 27
     - 125
   * - Reference frequency (MHz)
     -
     - 50
     -
   * - Divider ratio N
     - 10
     -
     - 18
   * - Output frequency, N times 50 MHz (MHz)
     - 500
     -
     - 900
   * - Load on clk_out (fF)
     -
     - 200
     -
   * - Supply tone for the sideband figures, 20 MHz (mVpp)
     -
     - 50
     -

The reference clocks the kit flip-flops of the pfd and the logic, and the
benches feed it through a source impedance with real edges. The inputs of
the register port are synchronous to the reference's rising edge.

4. Ports
========

4.1 Pins of the macro
---------------------

The macro is delivered as two views joined port by port: the analog top
``didfabricpll`` (``spice/didfabricpll.spice``) and the control logic
``pll_control`` (``rtl/pll_control.sv``). Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Pin
     - Dir
     - Width
     - Function
   * - ref
     - in
     - 1
     - 50 MHz reference; ``reference_clock`` of pll_control, the logic's
       only clock
   * - clk_out
     - out
     - 1
     - fabric clock, N times the reference, judged into 200 fF
   * - reset_n
     - in
     - 1
     - asynchronous reset, active low; released through two flip-flops
   * - standby
     - in
     - 1
     - asynchronous standby request, synchronised in two stages
   * - locked
     - out
     - 1
     - lock detect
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
   * - vreg
     - out
     - 1
     - regulated ring supply, brought out for monitoring
   * - vdd, vss
     - supply
     - 1
     - 1.8 V supply and ground

4.2 Connections between the two views
-------------------------------------

The nets between pll_control and the analog top are listed below. Bit k of
a logic bus is the analog top's single net of the same name followed by k
(``ratio[0]`` drives ``ratio0``), and a test checks the two port lists
against each other.

.. list-table::
   :header-rows: 1
   :widths: 18 22 10 50

   * - Logic port
     - Analog nets
     - Dir
     - Function
   * - ratio[4:0]
     - ratio0 to ratio4
     - to analog
     - divider ratio N and pump current, 10 to 18
   * - band[2:0]
     - band0 to band2
     - to analog
     - band code, band 0 slowest
   * - r_select[1:0]
     - r_select0, r_select1
     - to analog
     - filter setting: 0 for N = 10 to 11, 1 for 12 to 13, 2 for 14 to 15,
       3 for 16 to 18
   * - dac[3:0]
     - dac0 to dac3
     - to analog
     - ladder tap for v_dac and the precharge
   * - enable
     - enable
     - to analog
     - bias, regulator, ring, output buffer, pump, comparators and
       precharge buffer on
   * - precharge
     - precharge
     - to analog
     - filter R bypassed and VCTRL driven from v_dac
   * - strobe
     - strobe
     - to analog
     - comparator strobe, one-cycle pulses
   * - reset_b
     - reset_b
     - to analog
     - divider start; low holds the divider
   * - in_window
     - in_window
     - to logic
     - registered lock-window flag of the pfd, cleared by any up or down
       pulse wider than about 1 ns
   * - above_high
     - above_high
     - to logic
     - VCTRL above tap 12 of the ladder
   * - above_dac
     - above_dac
     - to logic
     - VCTRL above v_dac

in_window is launched by the pfd on the falling reference edge and is not
synchronised, so a flow of pll_control must constrain it as an input that
arrives 10 ns plus the pfd's clock-to-output delay after the rising edge.

5. Registers
============

5.1 Register map
----------------

The registers are listed below. A write is taken on the rising reference
edge. A write in the two reference cycles after reset_n rises is lost,
because the logic is still held in reset by its synchroniser. Unused bits
read 0. Access R/W reads back what was written, R is read-only, W1C clears
on a write of 1, and W reads 0.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 8 10 54

   * - Address
     - Register
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - control
     - 0
     - 1
     - R/W
     - enable; 0 acts as standby
   * -
     -
     - 1
     - 0
     - W
     - calibrate; a write of 1 starts a band search
   * -
     -
     - 2
     - 0
     - R/W
     - band_override; the band register replaces every search
   * -
     -
     - 3
     - 0
     - R/W
     - dac_override; the dac register is the precharge code at wake
   * - 1
     - ratio
     - 4:0
     - 18
     - R/W
     - N; a write outside 10 to 18, or with bits 7:5 set, is refused and
       sets bad_write; an accepted write clears valid and starts a search
   * - 2
     - band
     - 2:0
     - 4
     - R/W
     - a write sets the manual band; a read gives the band in use
   * - 3
     - dac
     - 3:0
     - 7
     - R/W
     - a write sets the manual precharge code; a read gives the DAC code
       in use
   * - 4
     - status
     - 0
     - 0
     - R
     - locked
   * -
     -
     - 1
     - 0
     - R, W1C
     - lost_lock, set on loss of lock and held
   * -
     -
     - 2
     - 0
     - R
     - cal_fail, set when a band search fails; cleared when a search
       starts
   * -
     -
     - 3
     - 0
     - R, W1C
     - bad_write, set by a refused write and held
   * -
     -
     - 7:4
     - 1
     - R
     - state code (section 5.2)
   * - 5
     - capture
     - 3:0
     - 7
     - R
     - captured DAC code, the tap below VCTRL at lock
   * -
     -
     - 6:4
     - 4
     - R
     - captured band
   * -
     -
     - 7
     - 0
     - R
     - valid; set by a capture, cleared by reset, an accepted ratio write,
       cal_fail and the start of a search
   * - 6, 7
     - none
     - 7:0
     - 0
     - R
     - read 0; a write here, or to the capture register, sets bad_write

A read of the band or dac register gives the code that drives the analog
blocks at that moment, which need not be the manual code written there.

5.2 State codes
---------------

The state code of the status register is given below.

.. list-table::
   :header-rows: 1
   :widths: 10 22 68

   * - Code
     - State
     - The logic is
   * - 0
     - standby
     - holding every analog block off, codes kept
   * - 1
     - ladder wait
     - waiting after reset for the ladder's filter to settle
   * - 2
     - wake
     - turning the blocks on with VCTRL precharged, divider held
   * - 3
     - dwell
     - letting the loop settle in a new band
   * - 4
     - window check
     - strobing VCTRL against taps 5 and 12
   * - 5
     - acceptance check
     - strobing VCTRL against tap 9
   * - 6
     - acquire
     - counting in-window cycles for lock
   * - 7
     - time-out check
     - strobing after an acquire without lock
   * - 8
     - capture
     - locked, finding the DAC tap below VCTRL
   * - 9
     - locked
     - locked, comparators quiet
   * - 10
     - recovery
     - relocking after a loss of lock
   * - 11
     - fail
     - stopped after a failed band search, every analog block off

6. Electrical characteristics
=============================

.. include:: datasheet_tables.rst
   :start-after: .. begin run.
   :end-before: .. end run.

Each row of the specification and of the project is given in the tables of
sections 6 to 12 with its value at each corner, its limit, its source and
its status. The source says what was simulated. A figure marked "extracted
vco" comes from the vco's capacitance extraction with every other cell as
its schematic, with junction areas from the kit's symbols and estimated
wire loads. "schematic" marks schematics alone, and "RTL" the logic in
simulation. "model" marks the phase-domain model fed by block benches on
the same netlists at the same corner, and "model estimate" the jitter that
it estimates from simulated sensitivities and device noise. A cell that
reads "not judged" lies outside the row's corners, and one that reads "not
measured in this run" had no value in the run named. The status is met,
missed (with the corner of the worst value) or open, which marks a row
that stands on the open list of section 13. A stretch goal gates nothing.

6.1 Corners
-----------

.. include:: datasheet_tables.rst
   :start-after: .. begin corners.
   :end-before: .. end corners.

6.2 Frequency range and bands
-----------------------------

The band search puts VCTRL between tap 5 and tap 12 of the ladder (0.57
and 0.71 VDD), and pll_control accepts a band only with VCTRL at or below
tap 9 (0.65 VDD), so that a band chosen at one end of the temperature and
supply range still locks at the other. The range is therefore judged at
both window taps, and the top of the range again at tap 9.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.oscillator.
   :end-before: .. end didfabricpll.oscillator.

.. include:: datasheet_tables.rst
   :start-after: .. begin bands.
   :end-before: .. end bands.

.. figure:: plots/model_tuning.png
   :width: 90%

   Tuning curves of the eight bands at the three corners, clk_out
   frequency against VCTRL, with the vco extracted. Drawn by
   ``tools/model_plots.py`` from the tuning decks of bench ``model`` in
   CI's sign-off run of commit 6e91d27, as the plot's title says.

6.3 Divider and output
----------------------

The divider is judged at 990 MHz, 10% above the highest output, at every
ratio. The output buffer and the divider are also judged at the lowest DAC
tap with the ring in its fastest band, at 1.71 V and both ends of the
temperature range, where a precharge to a low DAC tap or a band search
can leave VREG.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.divider.
   :end-before: .. end didfabricpll.divider.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.divider_low.
   :end-before: .. end didfabricpll.divider_low.

clk_out leaves the macro through a gate that locked opens and loss of lock
closes. Bench ``clock_gate`` runs two output buffers, with VREG at DAC taps
5 and 9, from a clean 990 MHz clock and toggles locked at 48 phases of it,
21 ps apart; it counts runts and pulses while the gate is closed and takes
the least time between the gate's enable and the clock edges around it.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.clock_gate.
   :end-before: .. end didfabricpll.clock_gate.

7. Loop
=======

7.1 Bandwidth, phase margin and relock
--------------------------------------

The loop's bandwidth and phase margin come from the phase-domain model,
which computes the sampled loop exactly from the block figures of the
corner: the tuning curve of each band, the pump's up and down currents at
each N and their tracking of VCTRL, taken at each band's lock voltage, the
filter's R, C1 and C2 as the loop sees them, the measured
VCTRL-to-VREG response and the loop delay. Each row takes the worst over
N = 10 to 18, every band that holds N times 50 MHz inside the window and
each pump side. The relock row is the model's time from standby exit to
lock detect with the band and code kept, the regulator's wake taken from a
transistor start-up transient and VCTRL precharged one DAC step away from
its lock voltage.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.model.
   :end-before: .. end didfabricpll.model.

.. include:: datasheet_tables.rst
   :start-after: .. begin loop_by_ratio.
   :end-before: .. end loop_by_ratio.

Bench ``pump`` holds VCTRL at mid-window and measures the pump's up and
down currents at each N. The loop's bandwidth holds over N when each
current is N/18 of that at N = 18, and the row judges the gap from it.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.pump.
   :end-before: .. end didfabricpll.pump.

7.2 Lock on transistors
-----------------------

Bench ``loop`` runs the whole transistor loop at N = 18 with every block as
transistors and the vco extracted. It picks the band from open-loop probes
at both window taps, presets VCTRL near its lock value, starts the
reference 1 ns ahead of the divider's first edge, and runs until the last
16 reference cycles lie within 80 ps, for 1.8 µs at most. The model, fed by block decks at the
loop's band and lock voltage and started from the same measured errors,
predicts the same transient, and model_agreement is the larger of the
settling-time and overshoot gaps. At ss_hot the run named below is a
pull-in from a preset 3.6% high rather than the 1 ns step alone: the
operating point of the band probe at tap 12 put the up switches' well in
the charge pump at 3.9·10⁸ V and VCTRL at 2.22 V, which moved the preset
voltage 20 mV above the lock voltage. The loop bench sets no nodeset on
that well, and the item is on the open list.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.loop.
   :end-before: .. end didfabricpll.loop.

.. include:: datasheet_tables.rst
   :start-after: .. begin figures.loop.
   :end-before: .. end figures.loop.

.. figure:: plots/loop_lock.png
   :width: 80%

   Phase error and VCTRL of every reference cycle at N = 18, transistors
   (extracted vco) against the model. Drawn by ``tools/loop_plot.py``
   (``make loop-plot``) from bench ``loop`` at tt in CI's sign-off run of
   commit 6e91d27.

7.3 Relock from standby
-----------------------

The model's relock of section 7.1 is split below into its parts, beside
the case in which a code captured at 1.89 V is reloaded at 1.71 V, whose
ratiometric precharge then lands low.

.. include:: datasheet_tables.rst
   :start-after: .. begin figures.relock.
   :end-before: .. end figures.relock.

Bench ``wake`` measures the same time with pll_control acting on the
analog blocks from standby exit to lock detect, at tt, in the split that the
specification allows: a settling run with the oscillator and divider
behavioural, fitted to the extracted vco at the corner, gives the relock
time, and the wake with ten reference cycles on transistors shows the count
and the sign of the correction. The whole sequence on transistors is a
make target whose runs are recorded in the wake document.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.wake.
   :end-before: .. end didfabricpll.wake.

7.4 Jitter and phase noise
--------------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter and the phase noise are estimates from simulated
sensitivities and device noise, never figures of a noiseless run. The
ring's impulse sensitivity function comes from 30 charge kicks over one
period on the extracted ring. The device noise comes from ``.noise`` on
the schematic of the vco, since device noise is per device: the ring's at
12 points of its cycle, and the regulator's at its operating point. The
filter's and the pump's noise come from ``.noise`` of their own decks. The model sends each source through the
closed loop, integrates from 10 kHz to 25 MHz at 900 MHz, and reports the
worst band that holds 900 MHz. The reference path is not simulated: each
edge is taken to carry 100 fs rms of white jitter. The row judges the
total at tt only.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.jitter.
   :end-before: .. end didfabricpll.jitter.

.. include:: datasheet_tables.rst
   :start-after: .. begin figures.jitter.
   :end-before: .. end figures.jitter.

.. figure:: plots/model_phase_noise.png
   :width: 90%

   Closed-loop phase noise by source at tt, a model estimate from device
   noise and simulated sensitivities, with the free-running ring for
   comparison. Drawn by ``tools/model_plots.py`` from bench ``model`` at tt
   in CI's sign-off run of commit 6e91d27.

8. Supply rejection and sideband
================================

8.1 Supply rejection
--------------------

Bench ``regulator`` runs the vco with VCTRL on the loop filter and the
charge pump as in lock, at tap 5 and at tap 12, with the output buffer as
its load. It takes the worst VDD-to-VREG gain of an ``.ac`` from 1 kHz to
100 MHz and of tones at 20 and 100 MHz with the ring running, and compares
the ``.ac`` with the closed form of Heo and Jeong, Eq. (1) to (5), in
lumped figures from the operating point and the extracted wiring on each
node (row supply_equation). The vco alone, with VCTRL held through the
filter's passive equivalent, is judged again in configuration ``vco``.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.regulator.
   :end-before: .. end didfabricpll.regulator.

.. include:: datasheet_tables.rst
   :start-after: .. begin vco.regulator.
   :end-before: .. end vco.regulator.

.. include:: datasheet_tables.rst
   :start-after: .. begin figures.regulator.
   :end-before: .. end figures.regulator.

8.2 Supply-tone sideband
------------------------

Bench ``sideband`` puts a 50 mVpp, 20 MHz tone on VDD with the ring at
900 MHz, VCTRL fed through the filter and the pump with the ladder and the
comparators on it as in the PLL, and every logic input driven from VDD
through 1 kΩ. It reads the larger sideband at f0 ± 20 MHz from the edges of
clk_out into 200 fF, after Park's narrowband phase modulation, and fails
when f0 lies more than 0.5% from 900 MHz. A second output buffer with clean
inputs gives the buffer's own delay sensitivity to VDD. The model gives the
sideband for tones from 1 to 100 MHz through the closed loop, with the
ring's direct path from VDD through the band decoder, which is opposite in
sign to the path through VREG, taken by the model bench's ring supply deck
("Phase-domain model", section 6.1). Its VDD to VREG comes from the
regulator deck on the vco's schematic, which carries 3 dB less of a 20 MHz
tone than the drawn vco, so above 2 MHz its sideband reads 4 to 5.5 dB below
tone decks on the drawn vco.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.sideband.
   :end-before: .. end didfabricpll.sideband.

.. include:: datasheet_tables.rst
   :start-after: .. begin figures.sideband.
   :end-before: .. end figures.sideband.

Bench ``pushing`` measures the part of the supply pushing that bypasses the
regulator. Two copies of the vco with their output buffers run with VCTRL
held through the filter's passive equivalent; one copy's supply steps by
±25 mV, the peaks of the sideband row's tone, and the other gives the
ring's gain from VREG, so that the path through VREG is taken out.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.pushing.
   :end-before: .. end didfabricpll.pushing.

9. Reference spur
=================

Bench ``spur`` runs the pfd, the charge pump, the filter, the window
comparator and the ladder as in lock, with the vco on VCTRL, at every N.
Each run balances the pump's net charge at the skew that the circuit
itself needs, measures the ripple on VCTRL over whole reference cycles and
turns it into the spur at f0 ± 50 MHz through the ring's measured gain. No
trim is applied. The same bench runs over fixed-seed mismatch samples at
tt, since the spur rests on the pump's matching.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.spur.
   :end-before: .. end didfabricpll.spur.

10. Power and standby
=====================

The power is the supply power of the analog top at 900 MHz, locked, with
200 fF on clk_out, from bench ``loop``. pll_control is not in that bench,
so its power is not included. The row judges the power at tt, and the
bench prints it at every corner.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.power.
   :end-before: .. end didfabricpll.power.

.. include:: datasheet_tables.rst
   :start-after: .. begin figures.power.
   :end-before: .. end figures.power.

In standby the bias, the regulator, the ring, the output buffer, the pump,
the comparators and the precharge buffer are off and the divider is held,
while the ladder stays powered so that a wake needs no settling wait. Bench ``standby`` measures the supply current
of the whole macro in standby at tt, against a stretch goal.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.standby.
   :end-before: .. end didfabricpll.standby.

11. Layout of the vco
=====================

The regulator, its replica, the decoupling MOS, the ring and the band bank
are drawn as one cell, ``vco``, by one Tcl script for Magic
(``layout/vco.tcl``, ``make layout``), with the kit's device generators and
kit standard cells. The GDS is built from the script and never committed.
The cell is in two parts side by side. The regulator part carries the
decoupling MOS along its bottom as ten units of five fingers, each in its
own guard ring, with the amplifier, the bias mirror and the pass devices in
one row above it. The ring part has the three stages in a row at its top
and a column of seven band units below each stage, with the ring nodes on
three metal3 tracks of equal length. All ring PMOS share one n-well on
VREG. The floorplan and the wiring are described in "Layout of the vco".

Every bench of configuration ``didfabricpll`` simulates the vco from
Magic's capacitance extraction. Wire resistance is not extracted. The
layout checks are given below.

.. include:: datasheet_tables.rst
   :start-after: .. begin layout.
   :end-before: .. end layout.

.. figure:: plots/vco_layout.png
   :width: 100%

   The vco, regulator part on the left and ring part on the right. Drawn
   by ``tools/layout_plot.py`` (``make layout-plot``) from the GDS of the
   layout script of commit d73e2cb, with the re-centred band bank.

12. Control logic and its flow
==============================

pll_control is synthesisable SystemVerilog in one clock domain, the
reference. Every code and control that it drives into the analog blocks
comes straight from a flip-flop. Its self-checking bench closes its loops
around a behavioural plant of the analog blocks and runs cases of lock at
each end of the ratio range, band edges, a supply tone on the taps,
calibration failure, wake into a stale band, loss of lock and refused
writes. A reset test in Icarus counts the output bits ever seen unknown.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.logic.
   :end-before: .. end didfabricpll.logic.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.reset.
   :end-before: .. end didfabricpll.reset.

Bench ``flow`` takes pll_control through the kit's stock OpenROAD flow on
sky130_fd_sc_hd by one short script, and judges the routed block for
routing violations and for setup and hold slack at the slow and fast
corners with a 5% derate.

.. include:: datasheet_tables.rst
   :start-after: .. begin didfabricpll.flow.
   :end-before: .. end didfabricpll.flow.

13. Known limitations and open items
====================================

13.1 Design limitations
-----------------------

The limitations below are properties of this release's design and of how
it was verified.

- The ring's tuning exponent is higher than planned, because VREG runs
  close to the PMOS threshold, so its gain at 900 MHz is larger than the
  loop was first sized for, and it spreads 2.2 times over the crossings of
  the ranges. The pump's unit current follows VCTRL to hold the loop gain
  ("Phase-domain model", section 10.1); the crossing of slow process, 1.71 V
  and −40 °C keeps the least margin, judged by its own row.
- The model's supply sideband takes its VDD to VREG from the vco's
  schematic, without the drawn wiring, and so reads 4 to 5.5 dB low from 5
  to 100 MHz against tone decks on the drawn vco. No closed-loop transistor
  run with a supply tone near the loop bandwidth was made.
- The largest remaining path of the supply tone is the regulator's own:
  the input pairs' gate-drain capacitance puts the tone on VCTRL, which the
  regulator passes to VREG. A cascode on the input pairs was not tried
  ("Ring oscillator and band bank", section 5).
- The sideband by path and the transistor benches at the crossings of the
  ranges (slow process at 1.71 V and −40 °C, fast process at 1.71 V and
  125 °C) were measured on the schematic of release 0.2 and were not run
  again on the drawn vco, except the crossing rows of bench
  ``divider_low``. The model bench was run once at every crossing of 1.71
  and 1.89 V with −40 and 125 °C at each process ("Phase-domain model",
  section 10.1), and at slow process, 1.71 V and −40 °C it reads an output
  buffer delay sensitivity of 917 ps/V, which no transistor bench has run
  there.
- The transistor loop is run at N = 18 only, from a preset band and VCTRL.
  Cold start, calibration and long runs use the model, and the logic's
  bench judges the RTL against a behavioural plant.
- The model's agreement with the transistor loop rests on the pump's net
  charge at zero skew, which moves with the DAC code and with the node at
  which the ring starts ("Phase-domain model", section 12).
- The jitter's allocation by source is not kept, although the total holds
  its row, and the filter resistor takes the largest share. The reference path
  is an assumed 100 fs an edge, not a simulation.
- One planted circuit fault is a listed miss: with the decoupling MOS's
  gates on VSS the replica loop still holds the regulator under its row,
  and no row judges the regulator's start-up or load steps.
- The layout has no antenna check and no density fill, and its extraction
  is capacitance only.
- A spread-spectrum mode is not supported.

13.2 Open list
--------------

.. include:: datasheet_tables.rst
   :start-after: .. begin pending.
   :end-before: .. end pending.

No release is cut while a binding row stands on this list, except a row
that analysis and three recorded attempts show out of reach, which stays
printed as unmet with its best figure.

14. How the figures were made
=============================

14.1 Sign-off run
-----------------

Every figure of sections 6 to 12 comes from one CI run of ``signoff run``
on each configuration in ``signoff/``: ``didfabricpll.toml`` for the whole
PLL, whose vco is simulated from its extraction, and ``vco.toml`` for the
drawn vco alone, with its layout checks. The tables are generated from
that run's outputs (``spec/values.csv``, ``spec/table.md`` and
``report.json`` of each configuration, and the cells and printed figures
of each bench run) by ``tools/datasheet_tables.py``::

   make datasheet RUN=path/to/build/signoff COMMIT=abc1234

A new run needs only that command again. The plots name their own runs.
Each row is judged at the corners of section 6.1 unless its conditions say
otherwise. The mismatch samples run at tt, and the crossings of the ranges
enter the run only through the rows of bench ``divider_low`` and the model
bench's rows at slow process, 1.71 V and −40 °C, listed in section 6.1.
The datasheet is rendered by a reStructuredText processor that follows
include directives, for example ``python3 -m docutils doc/datasheet.rst
datasheet.html``.

14.2 Benches
------------

The benches of configuration ``didfabricpll`` are listed below. Each is a
command that includes the corner's header and the netlists from sign-off,
runs one ngspice thread and prints ``name = number``. A failed simulation
or measure ends it with a non-zero exit.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - Circuit
     - Figures
   * - oscillator
     - vco, output_buffer with 200 fF, ladder_dac precharging VCTRL, bias
     - every band at taps 5, 9 and 12; range, overlaps
   * - regulator
     - vco with output_buffer, VCTRL on loop_filter and charge_pump, bias
     - ``.ac`` and tones from VDD to VREG at both window taps, closed form
   * - sideband
     - vco, output_buffer, loop_filter, charge_pump, ladder_dac,
       window_comparator, bias
     - sideband of a 20 MHz supply tone at clk_out, buffer sensitivity
   * - divider
     - output_buffer, divider
     - every ratio at 990 MHz
   * - divider_low
     - bias, ladder_dac, loop_filter, vco, output_buffer, divider
     - divider and clk_out at the lowest DAC tap, 1.71 V, −40 and 125 °C
   * - spur
     - pfd, charge_pump, loop_filter, window_comparator, ladder_dac, bias,
       vco, output_buffer
     - reference spur at every N, and over mismatch samples at tt
   * - model
     - block decks of every cell, then the phase-domain model
     - bandwidth, phase margin, relock, jitter and sideband estimates
   * - loop
     - every cell as transistors, N = 18, then block decks and the model
     - lock, power, transient against the model
   * - wake
     - pll_control in d_cosim; settling run with the oscillator and divider
       behavioural, then the wake and ten reference cycles with every cell as
       transistors
     - relock from standby exit, tt
   * - standby
     - the whole macro in standby
     - standby current, tt
   * - logic, reset
     - pll_control RTL in Icarus
     - self-checking cases around a behavioural plant, reset test
   * - flow
     - pll_control through the stock OpenROAD flow
     - routing violations, setup and hold slack

Every analog input of a bench is fed as in the PLL: VCTRL through the
filter and the pump, logic inputs from their own supply through 1 kΩ, and
clocks through a source impedance with real edges, and every block is
loaded by its next stage. No ideal source, switch, delay or amplifier
stands in or between the analog blocks. The model takes only named figures
from block decks at the same corner, never the response of the transistor
loop that it is compared with.

14.3 Planted faults
-------------------

.. include:: datasheet_tables.rst
   :start-after: .. begin faults.
   :end-before: .. end faults.

15. References
==============

- Hoh-Young Heo and Hang-Geun Jeong, "An Analysis of a VCO Voltage
  Regulator for Reducing the Effect of Power Supply Noise" (in Korean),
  Eq. (1) to (5): the regulator's supply rejection with C_GS and C_X.
- Se-Hoon Park, "A Study on Phase-Noise and Jitter due to the Power Supply
  Noise of the CMOS Ring Oscillator" (in Korean), Eq. (2) and (7): supply
  ripple as narrowband phase modulation.
- E. Alon et al., "Replica compensated linear regulators for
  supply-regulated phase-locked loops", IEEE J. Solid-State Circuits,
  vol. 41, Feb. 2006.
- A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical
  oscillators", IEEE J. Solid-State Circuits, vol. 33, Feb. 1998: the
  impulse sensitivity function.
