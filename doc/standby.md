# Standby

## 1. Design

In standby (the `standby` pin, or the control register's enable bit
cleared) pll_control drives enable, precharge, strobe, reset_b and locked
low and holds ratio, r_select, band and dac at the codes kept from the last
lock. The bias cell, the regulator, the ring, the output buffer, the pump
and the comparators take the one enable port and are off. The divider is
held in reset, so feedback stays low, and the pfd holds its flip-flops
cleared with ref and feedback stopped at its three kit clock gates, whose
enable is reset_b. The ladder and its RC filter stay powered, so that the
captured code can precharge VCTRL on wake without waiting for the filter
(design review, case S1).

The reference keeps running into the macro, since pll_control must see the
standby exit. Inside pll_control the reference reaches the logic through the
kit clock gate sky130_fd_sc_hd__dlclkp_1, which closes within three
reference cycles of entering standby. What stays clocked is the gate's own
clock pin and the two flip-flops of the standby synchroniser
(`doc/pll_control.rst`, section 2.6). The flow builds its clock tree on the
gated clock and on feedback only (`flow/config.mk`), so these three cells
hang on the reference port's own net and no clock buffer switches in
standby.

The current of each part in standby is given below, with the view that
made it: the analog blocks from bench `standby` on the extracted vco and
every other analog cell's schematic, pll_control from the stock flow's
netlist after clock tree synthesis in the kit's transistor-level cells,
both simulated in ngspice (bench `standby`, tt, 1.80 V, 27 °C, commit
e8f0e97, `signoff sim`).

| Part | State in standby | Current (µA) | From |
|---|---|---|---|
| ladder_dac | string and filter on (2.930 µA in the string), mux on the kept code, precharge buffer off | 2.9305 | schematic |
| pfd | flip-flops cleared, ref stopped at its clock gates | 0.0011 still, 0.690 switching with ref | schematic |
| vco | regulator tails cut, pass gates pulled to VDD, ring off | 0.0149 | extracted vco |
| output_buffer | off, clk_out held | 0.0078 | schematic |
| divider | held in reset by reset_b | 0.0039 | schematic |
| bias, charge_pump, loop_filter, window_comparator | off, VCTRL held by the filter's capacitors | 0.0004 together | schematic |
| pll_control, leakage | standby, ref stopped | 0.018 | flow netlist after clock tree synthesis |
| pll_control, always-on clock | gate and two synchroniser flip-flops on the reference port | 1.120 | flow netlist after clock tree synthesis |
| total | | 4.786 | |

## 2. Current against the specification

The specification's stretch row allows 10 µA in standby at the typical
corner. The macro draws 4.786 µA there, so the row is met (bench
`standby`, tt, commit e8f0e97). The analog blocks draw 3.65 µA with ref
running, of which 2.93 µA is the ladder string and 0.69 µA the pfd's clock
gates switching. pll_control draws 1.14 µA, of which 1.12 µA is the
reference switching the clock gate's clock pin and the two synchroniser
flip-flops.

With the stock flow's default clock tree, pll_control drew 46.11 µA and
the macro 49.75 µA (commit 055d93d). Clock tree synthesis had put ten
sky130_fd_sc_hd__clkbuf_16 in front of the three always-on cells: the
clock gate counts as a macro sink, which gets a root and a leaf buffer of
its own, the two synchroniser flip-flops got a tree of their own (a root
and two leaf buffers behind a split buffer), and latency balancing put four
delay buffers in front of it so that they saw the clock as late as the
gated tree's registers. The always-on network is the same in the routed
netlist of a full flow run (scratch run at commit 93898db), so the step
taken here neither hides nor adds any of it. The attempts below removed
them.

### 2.1 Attempts

Four attempts were made on the clock tree, each a scratch copy of the
project at commit 93898db with one line added to `flow/config.mk`, run
through the same netlist steps and the same logic deck as bench `standby`
at tt (flow netlist after clock tree synthesis in ngspice). The analog part
is that of run 055d93d (3.65 µA, the same as at e8f0e97). The results are given below.

| # | Change | Always-on clock network | pll_control (µA) | Macro (µA) |
|---|---|---|---|---|
| 1 | none, the flow as configured | 10 clkbuf_16 | 46.11 | 49.75 |
| 2 | `CTS_ARGS = -sink_clustering_enable -repair_clock_nets -delay_buffer_derate 0` | 10 clkbuf_16; the latency balancer still inserts its 4 delay buffers | 46.11 | 49.75 |
| 3 | `CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4` | 11 clkbuf_4, 5 of them delay buffers | 15.34 | 18.99 |
| 4 | `CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {gated_clock feedback}` | none; the gate and the two flip-flops take the reference port | 1.14 | 4.79 |

Attempt 4 meets the row and is kept in `flow/config.mk` (commit e8f0e97). It builds the tree on the gated clock and on
feedback only, so the three always-on sinks hang on the reference port's
own net (13.6 fF of estimated wire). The skew between them and the gated
registers (about 1.1 ns at the slow corner) is left to the flow's hold
repair. A full run of the stock flow with this setting (`flow/run.tcl` on
the scratch copy) gave 0 route violations, 2.449 ns of setup slack and
0.104 ns of hold slack, against 2.457 and 0.099 ns without it, with the
flip-flops by clock source unchanged (107 gated, 2 always on, 13 on
feedback). The whole bench at commit e8f0e97, which carries that line
(`signoff sim`, tt), gave 4.786 µA, the row met, with 1.138 µA from
pll_control.

With the kept setting the ref pin's load, the three clock pins and 13.6 fF of wire,
takes 0.17 µA from the reference's driver, which is the fabric's and not in
the figure. Of the 4.79 µA that remains, 2.93 µA is the ladder string, set
by its 1,908 squares of res_high_po at 1 µm width. Drawn 0.35 µm wide at the
same lengths, it would draw about 1.0 µA, and the macro about 2.9 µA, but
its filter time constant and the ladder wait of rule S1 would grow by the
same factor of 2.9. That change was not made or simulated.

## 3. Measurement

The testbench `benches/standby.sp` instantiates the whole analog macro
(`didfabricpll` of `spice/didfabricpll.spice`) with each control input
driven through 1 kΩ from the logic's supply at its standby level, the kept
codes at N = 18, r_select 3, band 4 and DAC code 7, ref at 50 MHz through
50 Ω with 100 ps edges, clk_out loaded with the fabric's 200 fF, and the
comparator outputs and feedback with the logic's input pins. The analog
current is that of the supply and of the logic's input drivers together.
The run starts from the operating point, which is the settled standby state
(the ladder filter's 2 µs included), found by gmin stepping with the
comparators' output latches started from a decision, as the failure note
"Standby: false operating points of the macro in standby" explains. The
reference is held still for 40 ns, which gives the static current, and then
runs for six cycles. The switching current is averaged over four whole
cycles after the first two, and each window must agree between its two
halves within 2% and 2 nA. A second deck, `benches/standby_parts.sp`, wires
the same leaves with one supply branch a block and reads the ladder string
from its top resistor; its blocks must add up to the macro's static current
within 1%.

pll_control's part is simulated on the gate-level netlist of the stock
flow, in three steps that `benches/standby_logic.tcl` runs in the bench's
own folder, since benches share no results:

1. The stock flow of `$FLOW_HOME` with `flow/config.mk`, one thread,
   through target `cts`, and the flow's own target `4_cts.odb.v` for the
   netlist. The netlist after clock tree synthesis is the first one that
   holds the clock buffers, which switch in standby. Routing adds nothing
   to the always-on network and costs about 310 CPU s more (global route 81
   s and detailed route 232 s in the scratch full run, two threads).
2. Wire loads estimated from the placement, with the platform's layer RC
   (`benches/standby_wires.tcl`, run by the flow's own `make run`,
   OpenROAD's `estimate_parasitics -placement`). Each net's total goes to
   ground as one capacitor, 3,586 fF over 903 nets. On ten of the eleven
   always-on nets the estimate lies 7 to 92% above the routed extraction of
   the full run (reference port 17.5 against 12.2 fF), and on one 5% below,
   so it errs high.
3. `tools/verilog_spice.py` writes the netlist as a subcircuit of the
   kit's cells (`sky130_fd_sc_hd.spice`, which the configuration includes),
   with VPWR and VPB on the logic supply, VGND and VNB on ground, bus bits
   named as in the macro (`ratio[0]` as `ratio0`), constants on the rails,
   open outputs on nodes of their own, and ports sorted by name.

The kit's FET subcircuits hold their 48 binned model cards inside, so
ngspice builds them again for every transistor: the 9,680 devices of the
netlist took 6 GB and 130 s to set up with ngspice's HSPICE mode, and more
than ten minutes without it.
`tools/shared_models.py` therefore writes the bench header again with the
two logic devices (nfet_01v8, pfet_01v8_hvt) on cards shared by every
instance. The one card value that depends on the instance, the diffusion
sheet resistance, moves onto the instance's nrd and nrs, which gives the
same source and drain resistances, and any other instance-dependent value
stops the bench. One instance of each of the 104 cell types of the netlist,
clocked for 60 ns, drew the same supply charge within 0.14% both ways, and
the same leakage within 0.1% in every cell but one flip-flop
(sky130_fd_sc_hd__dfrtn_1, 31.3 against 36.1 pA), whose latches settled the
other way at the operating point (scratch decks, tt).

The deck `benches/standby_logic.sp` drives the netlist's ports as the macro
and the fabric do in standby: ref through 50 Ω with 100 ps edges, standby
asked, reset_n released 5 ns before the first rising edge, the register
port idle on the status address, and in_window, above_high, above_dac and
feedback low through 1 kΩ; each output carries 20 fF. The run goes from
reset into standby: the gated clock runs for three cycles and stops at
50.3 ns. `measure/standby.py` requires that the gated clock ran and then
stopped, that the state code read on read_data[7:4] left its reset value of
1 and reads 0 (standby), that enable and reset_b are low, and averages the
logic supply over four whole reference cycles from the second rising edge
after the gated clock's last one, with the two halves agreeing within 2%
and 2 nA. Ref then stops, and the still current after it gives the leakage.
The deck integrates with Gear's method, since the trapezoidal rule left the
supply current ringing from point to point after each edge. The same run
with tolerances ten times tighter and 20 ps steps read 1.2% more charge on
the cell deck above, which is the accuracy to expect.

The figures of the run are given below (bench `standby`, tt, commit
e8f0e97; analog from the extracted vco and schematics, logic from the flow
netlist after clock tree synthesis, all in ngspice).

| Figure | Value | Unit |
|---|---|---|
| current_ua, the row's figure | 4.7861 | µA |
| analog_ua, analog macro with ref running | 3.6483 | µA |
| still_ua, analog macro with ref still | 2.9585 | µA |
| switching_ua, the difference | 0.690 | µA |
| ladder_string_ua | 2.930 | µA |
| logic_ua, pll_control in standby | 1.1378 | µA |
| logic_still_ua, with ref stopped | 0.0178 | µA |
| logic_switching_ua, the difference | 1.1201 | µA |
| reference_input_ua, the ref driver's share, not in current_ua | 0.168 | µA |
| logic_gate_stop_ns, last gated clock edge | 50.19 | ns |
| logic_cells, in the netlist with its tap cells | 1,179 | |
| logic_wire_ff, estimated wire loads | 3,550 | fF |
| ref_mhz | 50.0 | MHz |

The bench's CPU is given below, from the same run, on the shared machine
at a load of about 4, which inflates it.

| Step | CPU (s) |
|---|---|
| flow to clock tree synthesis, netlist, wire loads, conversion and model header | 48.8 |
| standby.sp, analog macro | 71.1 |
| standby_parts.sp, block split | 6.8 |
| standby_logic.sp, pll_control | 85.0 |
| total, as the bench prints it | 162.9 |

With the flow's default clock tree (commit 055d93d) the logic deck took
181 s, mostly the always-on buffers' edges.

The row was measured at tt only, as the specification asks. No other corner
or crossing was run. Random noise is not part of any figure.
