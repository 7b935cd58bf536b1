#------------------------------------------------------------------------------
# reset.tcl  runs the Icarus reset test of pll_control
#------------------------------------------------------------------------------
# usage: tclsh benches/logic/reset.tcl
# Compiles and runs benches/logic/reset_bench.sv in $SIGNOFF_DIR (or
# build/reset) and prints unknown_outputs, the output bits seen unknown.

proc fail {message} {
    puts stderr "reset.tcl: $message"
    exit 1
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set rundir $env(SIGNOFF_DIR)
} else {
    set rundir [file join $root build reset]
}
file mkdir $rundir

# the kit's own models of its cells, for the clock gate
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list [file join $root benches logic reset_bench.sv] [file join $root rtl pll_control.sv] \
                 [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
foreach source $sources {
    if {![file exists $source]} { fail "missing $source" }
}

# Compile
set image [file join $rundir reset_bench.vvp]
if {[catch {exec -ignorestderr iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s reset_bench -o $image \
                {*}$sources 2>@ stderr} result]} {
    fail "iverilog failed: $result"
}

# Simulate
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed: $output"
}
set handle [open [file join $rundir reset.log] w]
puts $handle $output
close $handle

if {![regexp -line {^samples = ([0-9]+)$} $output -> samples] || $samples == 0} {
    fail "the bench took no samples, see $rundir/reset.log"
}
if {![regexp -line {^unknown_outputs = ([0-9]+)$} $output -> count]} {
    fail "no unknown_outputs line, see $rundir/reset.log"
}
puts "unknown_outputs = $count"
