#------------------------------------------------------------------------------
# timing.tcl  worst slack of the routed block at one corner
#------------------------------------------------------------------------------
# usage: openroad -exit -no_init -no_splash flow/timing.tcl, from the
# project's root, with TIMING_RESULTS (the flow's results folder),
# TIMING_CORNER and TIMING_LIBERTY set. One corner is loaded a session, so
# no latency mixes corners. Prints the report that measure/flow.py reads.
foreach name {TIMING_RESULTS TIMING_CORNER TIMING_LIBERTY} {
    if {![info exists ::env($name)]} { error "timing.tcl: $name is not set" }
}
set results $::env(TIMING_RESULTS)

read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# the committed SDC, with port budgets on the built tree
set ::clock_tree_built 1
source flow/pll_control.sdc
set_propagated_clock [all_clocks]

puts "corner $::env(TIMING_CORNER)"
# unconstrained endpoints, loops and missing clocks: empty when clean
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
# the clock gate's enable: setup and hold on GATE against the reference
puts "clock_gate begin"
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
if {[llength $gates] == 0} { error "timing.tcl: no clock gate in the routed block" }
foreach gate $gates {
    report_checks -path_delay max -to [get_pins -of_objects $gate -filter "direction == input && name == GATE"] -digits 4
    report_checks -path_delay min -to [get_pins -of_objects $gate -filter "direction == input && name == GATE"] -digits 4
}
puts "clock_gate end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
