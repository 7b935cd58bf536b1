#------------------------------------------------------------------------------
# standby_logic.tcl  pll_control's clock tree netlist as SPICE for standby
#------------------------------------------------------------------------------
# usage: tclsh benches/standby_logic.tcl   (from the project's root)
# Runs the stock flow of $FLOW_HOME with flow/config.mk in $SIGNOFF_DIR/flow
# up to clock tree synthesis, writes that step's netlist and wire loads
# estimated from its placement, and turns them into pll_control.spice in
# $SIGNOFF_DIR. Writes logic_header.spice, the corner's header with the two
# devices of the kit's logic cells on shared models, and standby_netlist.txt,
# the CPU of each step. Exits non-zero when a tool is missing or a step fails.
set root [pwd]

proc fail {message} {
    puts stderr "standby_logic.tcl: $message"
    exit 1
}

# Tools, kit and folders
foreach tool {make openroad yosys python3} {
    if {[catch {exec sh -c "command -v $tool"}]} { fail "$tool is missing" }
}
foreach name {FLOW_HOME PDK_ROOT SIGNOFF_DIR SIGNOFF_HEADER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set cells $kit/spice/sky130_fd_sc_hd.spice
set directions $kit/verilog/sky130_fd_sc_hd__blackbox.v
foreach required [list $::env(FLOW_HOME)/Makefile $root/flow/config.mk $cells $directions \
                      $::env(SIGNOFF_HEADER)] {
    if {![file isfile $required]} { fail "missing $required" }
}
set rundir $::env(SIGNOFF_DIR)
set work $rundir/flow
file delete -force $work
file mkdir $work
set ::env(TMPDIR) /tmp
set results $work/results/sky130hd/pll_control/base

# One step, its CPU from the time command (children included)
set figures {}
proc step {name log args} {
    global figures
    set times $log.time
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times {*}$args >& $log} result]} {
        fail "$name failed, see $log"
    }
    set handle [open $times]
    set fields [split [lindex [split [string trim [read $handle]] \n] end]]
    close $handle
    lassign [lrange $fields end-1 end] user system
    lappend figures [format "%s_cpu_s = %.1f" $name [expr {$user + $system}]]
}

# Stock flow up to clock tree synthesis, one thread; the tree drives the
# always-on clock pins, so no earlier netlist will do
set flow [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1]
step flow $work/flow.log {*}$flow cts
step verilog $work/verilog.log {*}$flow 4_cts.odb.v
step wires $work/wires.log {*}$flow run RUN_SCRIPT=$root/benches/standby_wires.tcl WIRES_FILE=$work/wires.spef
set netlist $results/4_cts.odb.v
if {![file isfile $netlist]} { fail "the flow left no [file tail $netlist]" }

# The corners' wire files are alike, since the flow's layer RC has one corner
set spefs [lsort [glob -nocomplain $work/wires*.spef]]
if {![llength $spefs]} { fail "the flow left no wire file" }
foreach other [lrange $spefs 1 end] {
    if {[catch {exec cmp -s [lindex $spefs 0] $other}]} { fail "wire files differ between corners" }
}

# SPICE of the netlist, and the header on shared device models
step convert $rundir/verilog_spice.log python3 $root/tools/verilog_spice.py $netlist $cells $directions \
    $rundir/pll_control.spice --wires [lindex $spefs 0] --top pll_control
step models $rundir/shared_models.log python3 $root/tools/shared_models.py $::env(SIGNOFF_HEADER) \
    $rundir/logic_header.spice

# CPU of the flow's own steps, from their logs
foreach log [lsort [glob -nocomplain $work/logs/sky130hd/pll_control/base/*.log]] {
    if {[file tail $log] eq "run.log"} { continue }
    set handle [open $log]
    set cpu 0.0
    foreach {- user system} [regexp -all -inline {CPU time: user ([0-9.]+) sys ([0-9.]+)} [read $handle]] {
        set cpu [expr {$cpu + $user + $system}]
    }
    close $handle
    lappend figures [format "step_%s_cpu_s = %.2f" [file rootname [file tail $log]] $cpu]
}
set handle [open $rundir/standby_netlist.txt w]
puts $handle [join $figures \n]
close $handle
