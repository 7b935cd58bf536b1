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
figures of the rows. A missing tool or file, a failed step, an unclean
`check_setup` or an unread report ends the script with exit status 1 and no
figure.

Synthesis reads the RTL with Yosys's built-in `read_slang`. The SDC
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
setup and 0.1 ns of hold uncertainty for its jitter and a margin. Cell and
net delays are derated by 5%, early 0.95 and late 1.05. Inputs are driven by
a kit buf_2 (the clock by a buf_4) and every output carries 20 fF, an
estimate of the analog switch gates and their wiring. The port budgets of
the SDC are given below; each counts from the mean clock arrival at the
registers once the tree is built, through the `at_mean_arrival` procedure of
the sign-off tool's SDC helper.

| Ports | Edge | Max (ns) | Min (ns) | Reason |
|---|---|---|---|---|
| address, write_data, write_enable | rising | 7.0 in | 0.5 in | register port of the fabric on the reference clock |
| read_data, locked | rising | 7.0 out | 0.0 out | sampled by the fabric's registers; address to read_data is combinational, so 6 ns remain for the read multiplexer |
| reset_n, standby | rising | 7.0 in | 0.5 in | from the fabric's registers, taken through two-register synchronisers |
| in_window | falling | 3.0 in | 0.3 in | launched by the pfd's kit flip-flops and delay cells on the falling reference edge, so it arrives 13 ns after the rising edge at most |
| above_high, above_dac | rising | 10.0 in | 0.5 in | comparator latches evaluate on strobe, which this block launches; a slow latch may resolve late in the cycle, and the synchronisers take a later one |
| ratio, band, r_select, dac, enable, precharge, strobe, reset_b | rising | 10.0 out | 0.0 out | analog switches have no clock; codes settle within half a period, ahead of the falling edge on which the pfd judges the loop, with no hold requirement |

## 4. Die and cells

The die is 145.74 by 145.74 µm (21,240 µm²), with a core of 143.06 by
141.44 µm in 52 rows of 311 unithd sites. Synthesis gives 695 cells
(6,198 µm²), 98 of them flip-flops. The routed block holds the cells listed
below (flow report `6_report.json` of the run in section 5), 7,375 µm² in all,
36% of the core.

| Class | Count |
|---|---|
| Flip-flops | 98 |
| Logic gates | 528 |
| Inverters | 39 |
| Port, placement and hold buffers | 82 |
| Clock tree buffers and inverters | 16 |
| All but tap and fill cells | 763 |
| Tap cells | 270 |
| Fill cells | 2,052 |

The routed layout is shown below (`make flow-plot`, `tools/flow_plot.py` with
KLayout on the flow's GDS of the run in section 5). It shows the wiring on
metal1 (blue), metal2 (magenta), metal3 (cyan), metal4 (yellow) and metal5
(grey) over the placed cells, which appear as frames.

![routed pll_control](plots/flow_layout.png)

## 5. Figures

The figures below are from `signoff sim signoff/didfabricpll.toml flow` at
commit 715e3a3, run from the project's root with an empty HOME: the routed
layout with the flow's OpenRCX parasitics, timed by `flow/timing.tcl` one
corner at a time with the 5% derate. Setup and hold include recovery and
removal of the asynchronous resets.

| Figure | Slow corner | Fast corner | Row (worst) | Limit |
|---|---|---|---|---|
| Routing violations of the detailed router | | | 0 | 0 at most |
| Worst setup slack (ns) | 2.6242 | 4.7777 | 2.6242 | 0 at least |
| Worst hold slack (ns) | 0.5695 | 0.1098 | 0.1098 | 0 at least |

The worst setup path runs from address[0] through the read multiplexer to
read_data[3] at the slow corner, in the 6 ns that the port budgets leave it.
The worst hold path is the standby synchroniser's second stage at the fast
corner, repaired to the 0.1 ns margin. The flow's own final report, which
times both corners in one session, gives the same 2.62 ns and 0.11 ns. The
flow's steps took 322.6 s of CPU and the script 272 s of wall time, on a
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
comparators or the fabric's register port.
