# Standby

## 1. Design

In standby (the `standby` pin, or the control register's enable bit
cleared) pll_control drives enable, precharge, strobe and reset_b low and
holds ratio, r_select, band and dac at the codes kept from the last lock.
The bias cell, the regulator, the ring, the output buffer, the pump and the
comparators take the one enable port and are off. The divider is held in
reset. The ladder and its RC filter stay powered, so that the captured code
can precharge VCTRL on wake without waiting for the filter (design review,
case S1). The reference keeps running, since pll_control runs on it and must
see the standby exit through its synchroniser.

The state of each block in standby and its supply current are given below.
The analog figures come from bench `standby` at tt (`signoff sim`, commit
1e136c2), with the vco extracted and every other cell from its schematic.
The logic's figures are estimates from the kit's Liberty (Section 3).

| Block | State in standby | Current (µA) |
|---|---|---|
| ladder_dac | string and filter on (2.9299 µA in the string), mux on the kept code, precharge buffer off | 2.9305 |
| pfd | clocked by ref, feedback held by the divider in reset | 0.0010 still, 3.953 switching with ref |
| vco | regulator tails cut, pass gates pulled to VDD, ring off | 0.0148 |
| output_buffer | off, clk_out held | 0.0075 |
| divider | held in reset by reset_b | 0.0039 |
| bias, charge_pump, loop_filter, window_comparator | off, VCTRL held by the filter's capacitors | 0.0005 together |
| pll_control, leakage | standby state, 572 cells | 0.0011 |
| pll_control, clock | 98 flip-flops clocked by ref at 50 MHz | 125.8 |
| total | | 132.7 |

## 2. Current against the specification

The specification's stretch row allows 10 µA in standby at the typical
corner. The macro draws 132.7 µA there, so the row is missed. The analog
blocks draw 6.91 µA with ref running, of which 2.96 µA is static (nearly all
the ladder string) and 3.95 µA is the pfd switching at the reference
rate, the only analog block that ref reaches in standby. The remaining 125.8 µA is pll_control's clock: every one of
its flip-flops keeps switching its clock pin in standby. The failure note
"Standby: the reference clock keeps the logic switching" gives the cause
and the mend proposed, which is not made in this release.

The figures of the run are given below (bench `standby`, tt, 1.80 V,
27 °C, commit 1e136c2, extracted vco, other cells schematic, logic a
Liberty estimate).

| Figure | Value | Unit |
|---|---|---|
| current_ua, the row's figure | 132.71 | µA |
| analog_ua, macro with ref running | 6.911 | µA |
| still_ua, macro with ref still | 2.958 | µA |
| switching_ua, the difference | 3.953 | µA |
| ladder_string_ua | 2.930 | µA |
| logic_leakage_ua, Liberty estimate | 0.0011 | µA |
| logic_clock_ua, Liberty estimate | 125.8 | µA |
| ref_mhz | 50.0 | MHz |
| cpu_s | 131.5 | s |

The row was measured at tt only, as the specification asks. No other corner
or crossing was run.

## 3. Measurement

The testbench `benches/standby.sp` instantiates the whole macro
(`didfabricpll` of `spice/didfabricpll.spice`) with each control input
driven through 1 kΩ from the logic's supply at its standby level, the kept
codes at N = 18, r_select 3, band 4 and DAC code 7, ref at 50 MHz through
50 Ω with 100 ps edges, clk_out loaded with the fabric's 200 fF and the
comparator outputs with the synchroniser inputs. The analog current is that
of the supply and of the logic's input drivers together.

The run starts from the operating point, which is the settled standby state
(the ladder filter's 2 µs included), so no long transient is needed. The
operating point is found by gmin stepping and the comparators' output
latches start from a decision, as the failure note "Standby: false
operating points of the macro in standby" explains.
The reference is held still for 40 ns, which gives the static current, and
then runs for twelve cycles. The switching current is averaged over ten whole cycles
after the first two, and each window must agree between its two halves
within 2%. A run with a 10 ps step in place of 50 ps gave 3.945 µA of
switching current against 3.953 µA (scratch copy of the same run).

A second deck, `benches/standby_parts.sp`, wires the same leaves as
`spice/didfabricpll.spice` with one supply branch a block, and reads the
ladder string from its top resistor. Its blocks must add up to the macro's
static current within 1%, and a test holds its wiring to the macro's
netlist.

pll_control is RTL, so its part is an estimate. `benches/standby_logic.tcl`
maps it with yosys to sky130_fd_sc_hd cells, leaving out the cells that the
stock flow's platform does not place, and `measure/liberty.py` reads the
typical Liberty (tt, 25 °C, 1.80 V). The leakage is the sum of the cells'
cell_leakage_power divided by 1.80 V. The clock current is, for each
flip-flop, the internal energy of a rising and a falling clock edge at a
0.15 ns transition plus its clock pin's capacitance times VDD squared, times
the reference frequency measured in the run, divided by VDD. A
sky130_fd_sc_hd__dfrtp_1 gives 1.29 µA at 50 MHz. The clock tree's buffers,
which the stock flow adds, and the wiring of the clock net are not in the
estimate, and would add to it. A scratch run of one
sky130_fd_sc_hd__dfrtp_1 from the kit's SPICE netlist, clocked at 50 MHz
from another supply, drew 0.50 µA from VDD against the Liberty's 1.13 µA of
internal energy alone. The two differ by a factor of 2.3, and with the lower
figure the macro would still draw about 72 µA.
