#------------------------------------------------------------------------------
# pll_control.sdc  reference and feedback clocks, port budgets, derates
#------------------------------------------------------------------------------
# Port budgets count from the mean clock arrival at the registers once the
# tree is built (set ::clock_tree_built 1 before sourcing), and from the
# ideal clock before it.
source /opt/signoff/sdc.tcl

# Reference clock, 50 MHz. It reaches all but the standby synchroniser
# through the kit's clock gate, whose enable the tools time as a setup and
# hold check on the gate's GATE pin.
set period 20.0
create_clock -name reference_clock -period $period [get_ports reference_clock]
# reference jitter and margin
set_clock_uncertainty -setup 0.2 [get_clocks reference_clock]
set_clock_uncertainty -hold 0.1 [get_clocks reference_clock]

# Feedback, the divider's output: 50 MHz at lock, up to about 108 MHz in a
# search at N = 10 in the fastest band, so it is timed at 108.7 MHz. It
# clocks only the reference watchdog, which takes the reference domain's
# signals through two-register synchronisers and is read in that domain
# through two more, so the two clocks are asynchronous.
create_clock -name feedback -period 9.2 [get_ports feedback]
set_clock_uncertainty -setup 0.2 [get_clocks feedback]
set_clock_uncertainty -hold 0.1 [get_clocks feedback]
set_clock_groups -asynchronous -group [get_clocks reference_clock] -group [get_clocks feedback]

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [all_inputs -no_clocks]
# kit-cell drivers: the register port and the comparators' output stages
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {reference_clock feedback}]
# analog switch gates and their wiring, estimated
set_load 0.02 [all_outputs]

set outside [at_mean_arrival reference_clock]

# Register port and locked: fabric registers on the reference clock. The
# watchdog's flag reaches locked and read_data from the feedback domain; with
# the reference stopped nothing samples them, and otherwise the flag is
# steady, so that path is left out with the clock groups.
# Address to read_data is combinational inside, so 7 ns each side leaves
# 6 ns for the read multiplexer at the slow corner.
set register_inputs [get_ports {address[*] write_data[*] write_enable}]
set_input_delay {*}$outside -max 7.0 $register_inputs
set_input_delay {*}$outside -min 0.5 $register_inputs
set fabric_outputs [get_ports {read_data[*] locked}]
set_output_delay {*}$outside -max 7.0 $fabric_outputs
set_output_delay {*}$outside -min 0.0 $fabric_outputs

# Reset and standby come from the fabric's registers too. Both enter
# through two-register synchronisers (reset only on its release).
set_input_delay {*}$outside -max 7.0 [get_ports {reset_n standby}]
set_input_delay {*}$outside -min 0.5 [get_ports {reset_n standby}]

# The pfd launches in_window on the falling reference edge through kit
# flip-flops and delay cells, so it arrives about half a period early.
set_input_delay {*}$outside -clock_fall -max 3.0 [get_ports in_window]
set_input_delay {*}$outside -clock_fall -min 0.3 [get_ports in_window]

# The comparators latch on strobe, which this block launches on a rising
# edge, and hold their decision until the next strobe two cycles on. A
# slow latch may resolve late in the cycle, so half a period is budgeted;
# the two-register synchronisers take any later resolution.
set comparator_inputs [get_ports {above_high above_dac}]
set_input_delay {*}$outside -max 10.0 $comparator_inputs
set_input_delay {*}$outside -min 0.5 $comparator_inputs

# Codes and controls drive analog switches, which have no clock. They must
# settle within half a period, ahead of the falling edge on which the pfd
# judges the loop, and have no hold requirement.
set analog_outputs [get_ports {ratio[*] band[*] r_select[*] dac[*] enable precharge strobe reset_b}]
set_output_delay {*}$outside -max 10.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
