#------------------------------------------------------------------------------
# run.tcl  pll_control through the stock OpenROAD flow, then its figures
#------------------------------------------------------------------------------
# usage: tclsh flow/run.tcl
# Runs the stock flow of $FLOW_HOME afresh into build/flow, times the routed
# block at the slow and fast corners one at a time (flow/timing.tcl), and
# prints route_violations, setup_slack_ns and hold_slack_ns, then the
# flip-flops by clock source (measure/clock_gating.py). Exits non-zero when a
# tool is missing or a step fails.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

# Tools and kit
foreach tool {make yosys openroad klayout python3} {
    if {[catch {exec sh -c "command -v $tool"}]} { fail "$tool is missing" }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
# the views of flow/config.mk
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty [dict create \
    slow $liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast $liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]
foreach required [list $::env(FLOW_HOME)/Makefile /opt/signoff/sdc.tcl {*}[dict values $liberty]] {
    if {![file isfile $required]} { fail "missing $required" }
}

# Fresh folders: no result of an earlier run is reused
set work $root/build/flow
foreach folder {logs objects reports results} { file delete -force $work/$folder }
file mkdir $work
set ::env(TMPDIR) /tmp
set start [clock seconds]

# Stock flow, two OpenROAD threads
set log $work/flow.log
if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work NUM_CORES=2 finish >& $log}]} {
    fail "the flow failed, see $log"
}
set results $work/results/sky130hd/pll_control/base
foreach product {6_final.odb 6_final.spef 6_final.gds 6_final.v} {
    if {![file isfile $results/$product]} { fail "the flow left no $product" }
}

# One corner a session
set reports {}
dict for {corner file} $liberty {
    set report $work/timing_$corner.rpt
    set ::env(TIMING_RESULTS) $results
    set ::env(TIMING_CORNER) $corner
    set ::env(TIMING_LIBERTY) $file
    if {[catch {exec openroad -exit -no_init -no_splash flow/timing.tcl >& $report}]} {
        fail "timing at the $corner corner failed, see $report"
    }
    lappend reports $report
}

# Figures
set metrics $work/logs/sky130hd/pll_control/base/5_2_route.json
if {[catch {exec python3 -m measure.flow $metrics {*}$reports 2>@ stderr} output]} {
    fail "the figures could not be read"
}
puts $output

# Flip-flops by clock source, and the clock gates
if {[catch {exec python3 -m measure.clock_gating $results/6_final.v 2>@ stderr} output]} {
    fail "the clock sources could not be counted"
}
puts $output

# CPU of the flow's steps, from their logs
set cpu 0.0
foreach step [glob -nocomplain $work/logs/sky130hd/pll_control/base/*.log] {
    set channel [open $step]
    foreach {- user system} [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read $channel]] {
        set cpu [expr {$cpu + $user + $system}]
    }
    close $channel
}
puts [format "flow_cpu_s = %.1f" $cpu]
puts "wall_s = [expr {[clock seconds] - $start}]"
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    file copy -force {*}$reports $::env(SIGNOFF_DIR)
}
