# Stock flow of pll_control

## 1. Design

The control logic `rtl/pll_control.sv` is taken from SystemVerilog to a
routed GDS on sky130hd by the stock OpenROAD flow of `$FLOW_HOME`, unchanged.
One short Tcl script (`flow/run.tcl`, `make flow`, bench `flow`) checks that
make, Yosys, OpenROAD, KLayout and Python are on the path and that the kit's
Liberty files are present, empties `build/flow`, and runs
`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
NUM_CORES=2 finish`, so that the flow's logs, objects, reports and results
all land in this tree. It then times the routed block with OpenSTA in
OpenROAD (`flow/timing.tcl`), one corner a session, on the flow's final
database and its OpenRCX parasitics, and `measure/flow.py` prints the three
figures of the rows. `measure/clock_gating.py` then follows each flip-flop's
clock pin in the final netlist back through clock buffers and inverters to
a port or the clock gate, and prints the flip-flops by clock source. A
missing tool or file, a failed step, an unclean `check_setup`, an unread
report or a flip-flop clocked from anything but the two clock ports and the
gate ends the script with exit status 1 and no figure.

Synthesis reads the RTL with Yosys's built-in `read_slang`. The kit's clock
gate sky130_fd_sc_hd__dlclkp_1, instanced in the RTL, is known to synthesis
from the kit's Liberty, which the flow reads before the RTL, so no model of
it is copied into the project. The SDC
(`flow/pll_control.sdc`) is read by the flow before placement and read
again after the clock tree is built (`flow/post_cts.tcl`), so that the port
budgets count from the mean clock arrival at the registers; timing repair
runs only then. The kit's tie cell `conb_1` gets one free site on each side
before every legalisation (`flow/tie_padding.tcl`), since beside some cells
it breaks the npc.2 spacing rule, which the router does not check.

## 2. Settings

The settings of `flow/config.mk` that differ from the platform's defaults
are given below.

| Setting | Value | Reason |
|---|---|---|
| PLATFORM | sky130hd | the kit's high-density standard cells |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog source |
| CORNERS | slow fast | the flow repairs both corners, not the typical one alone |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | the kit's slowest view; no view at 125 °C exists, and 1.60 V lies below the 1.71 V minimum |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the kit's fastest view, above the 1.89 V maximum |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired to a margin at the fast corner |
| SETUP_SLACK_MARGIN | 0.2 ns | setup repaired to a margin at the slow corner |
| SKIP_CTS_REPAIR_TIMING | 1 | repair waits until the SDC is read on the built tree |
| POST_CTS_TCL | flow/post_cts.tcl | reads the SDC again, repairs timing and legalises |
| PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL | flow/tie_padding.tcl | tie cell padding before each legalisation |
| CORE_UTILIZATION | 30% | a small die at low utilisation, for a short run |
| PLACE_DENSITY | 0.55 | |
| ABC_CLOCK_PERIOD_IN_PS | 20000 | the SDC is in ns |
| NUM_CORES | 2 | two OpenROAD threads |

The flow unsets SDC_FILE before the clock tree step, so the configuration
also passes the SDC's path as PLL_CONTROL_SDC, which `flow/post_cts.tcl`
reads.

## 3. Constraints

The reference clock is 20 ns (50 MHz) on `reference_clock`, with 0.2 ns of
setup and 0.1 ns of hold uncertainty for its jitter and a margin. It reaches
every flip-flop but the standby synchroniser through the clock gate, which
OpenSTA propagates as a clock and whose GATE pin it times as a clock-gating
check (section 5). The divider's output `feedback` is a second clock, which
clocks only the reference watchdog. It runs at 50 MHz at lock and at up to
about 108 MHz in a search at N = 10 in the fastest band, so it is
constrained at its fastest, 9.2 ns (108.7 MHz), with the same uncertainty.
The two clocks are declared asynchronous (`set_clock_groups -asynchronous`).
Every signal between them crosses through a two-register synchroniser, and
the watchdog's flag reaches `locked` and `read_data` only through a gate,
where it is steady while the reference runs. Cell and net delays are
derated by 5%, early 0.95 and late 1.05. Inputs are driven by a kit buf_2
(the two clocks by a buf_4) and every output carries 20 fF, an estimate of
the analog switch gates and their wiring. The port budgets of the SDC are
given below; each counts from the mean clock arrival at the registers once
the tree is built, through the `at_mean_arrival` procedure of the sign-off
tool's SDC helper.

| Ports | Edge | Max (ns) | Min (ns) | Reason |
|---|---|---|---|---|
| address, write_data, write_enable | rising | 7.0 in | 0.5 in | register port of the fabric on the reference clock; write_enable also reaches the clock gate's enable |
| read_data, locked | rising | 7.0 out | 0.0 out | sampled by the fabric's registers; address to read_data is combinational, so 6 ns remain for the read multiplexer |
| reset_n, standby | rising | 7.0 in | 0.5 in | from the fabric's registers, taken through two-register synchronisers |
| in_window | falling | 3.0 in | 0.3 in | launched by the pfd's kit flip-flops and delay cells on the falling reference edge, so it arrives 13 ns after the rising edge at most |
| above_high, above_dac | rising | 10.0 in | 0.5 in | comparator latches evaluate on strobe, which this block launches; a slow latch may resolve late in the cycle, and the synchronisers take a later one |
| ratio, band, r_select, dac, enable, precharge, strobe, reset_b | rising | 10.0 out | 0.0 out | analog switches have no clock; codes settle within half a period, ahead of the falling edge on which the pfd judges the loop, with no hold requirement |

## 4. Die and cells

The die is 157.99 by 157.99 µm (24,959 µm²), with a core of 155.48 by
152.32 µm in 56 rows of 338 unithd sites. Synthesis gives 788 cells
(7,300 µm²), 122 of them flip-flops and one the clock gate. The routed block
holds the cells listed below (flow report `6_report.json` of the run in
section 5), 8,867 µm² with the tap cells, 37% of the core.

| Class | Count |
|---|---|
| Flip-flops | 122 |
| Clock gate (dlclkp_1) | 1 |
| Logic gates | 592 |
| Inverters | 43 |
| Port, placement and hold buffers | 81 |
| Clock tree buffers and inverters | 30 |
| All but tap and fill cells | 869 |
| Tap cells | 319 |
| Fill cells | 2,411 |

The flip-flops by clock source are given below (`measure/clock_gating.py` on
the final netlist of the same run). The two that the reference clocks
directly are the standby synchroniser; in standby they and the clock gate are
all that the reference clocks (`doc/pll_control.rst`, section 2.6).

| Clock source | Flip-flops |
|---|---|
| Reference through the clock gate | 107 |
| Reference directly (always on) | 2 |
| Feedback (the watchdog, held reset in standby) | 13 |

The routed layout is shown below (`make flow-plot`, `tools/flow_plot.py` with
KLayout on the flow's GDS of the run in section 5). It shows the wiring on
metal1 (blue), metal2 (magenta), metal3 (cyan), metal4 (yellow) and metal5
(grey) over the placed cells, which appear as frames.

![routed pll_control](plots/flow_layout.png)

## 5. Figures

The figures below are from `make flow` at commit b2d4e4e, run from the
project's root: the routed layout with the flow's OpenRCX parasitics, timed
by `flow/timing.tcl` one corner at a time with the 5% derate. Setup and hold
include recovery and removal of the asynchronous resets and the clock gate's
enable check. The flip-flop counts of section 4 were printed by an OpenROAD
script of that commit and read again, equal, by `measure/clock_gating.py`
from the same netlist.

| Figure | Slow corner | Fast corner | Row (worst) | Limit |
|---|---|---|---|---|
| Routing violations of the detailed router | | | 0 | 0 at most |
| Worst setup slack (ns) | 2.4568 | 4.7280 | 2.4568 | 0 at least |
| Worst hold slack (ns) | 0.5585 | 0.0987 | 0.0987 | 0 at least |

The worst setup path runs from address[1] through the read multiplexer to
read_data[0] at the slow corner, in the 6 ns that the port budgets leave it.
The worst hold path is the standby synchroniser's second stage at the fast
corner, repaired to within 1.3 ps of the 0.1 ns margin. In the feedback
domain the worst setup slack is 5.8557 ns at the slow corner against the
9.2 ns period (the watchdog's counter) and the worst hold slack 0.1036 ns at
the fast corner (its request synchroniser).

The clock gate's enable is timed. OpenSTA reports it as a setup and a hold
check on the sequential cell `clock_gate` (sky130_fd_sc_hd__dlclkp_1), with
the endpoint named a "rising clock gating-check end-point clocked by
reference_clock" and the kit's library setup and hold times of the GATE pin.
`flow/timing.tcl` prints both checks of every dlclkp cell between the lines
`clock_gate begin` and `clock_gate end` of each corner's report
(`build/flow/timing_slow.rpt`, `build/flow/timing_fast.rpt`), and fails when
the block holds no clock gate. The figures are given below.

| Clock gate check | Slow corner | Fast corner | Path |
|---|---|---|---|
| Setup slack on GATE (ns) | 9.4710 | 11.6889 | from write_enable, the port's budget of 7 ns |
| Hold slack on GATE (ns) | 2.0044 | 0.6452 | from the standby synchroniser (slow), the enable register (fast) |

The flow's steps took 263.9 s of CPU and the script 206 s of wall time, on a
machine shared with other runs.

The kit's KLayout rules (`sky130A_mr.drc` with front end, back end and grid
checks, `make flow-drc`) find no error in the GDS of the same run. This is
not one of the rows.

## 6. Limitations

LVS of the routed block was not run, since the flow's `make lvs` fails as
installed. The kit has no view at the specification's corners. The slow view
is at 100 °C and 1.60 V, slower in supply but cooler than the slow, hot
corner of 1.71 V and 125 °C, and the fast view is at -40 °C and 1.95 V,
faster in supply than 1.89 V. Both corners take OpenRCX's one nominal set of
parasitics, not a maximum and a minimum RC. The port budgets of section 3
are estimates from the architecture, not simulated delays of the pfd, the
comparators or the fabric's register port. The feedback clock's 108.7 MHz is
an estimate of the fastest search step (the plant of the logic bench reached
96.5 MHz), and the crossings between the two clocks are not timed: they rest
on the two-register synchronisers of `rtl/pll_control.sv`.
