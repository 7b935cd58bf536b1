#------------------------------------------------------------------------------
# run.tcl  runs one bench's decks and measurements for signoff
#------------------------------------------------------------------------------
# usage: tclsh benches/run.tcl BENCH [DECK ...]
# Runs benches/DECK.sp (default: benches/BENCH.sp) in $SIGNOFF_DIR, then
# python3 -m measure.BENCH on that folder, and prints cpu_s for the decks.

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

lassign $argv bench
if {$bench eq ""} { fail "usage: run.tcl BENCH \[DECK ...\]" }
set decks [lrange $argv 1 end]
if {![llength $decks]} { set decks [list $bench] }

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set root [pwd]
set rundir $env(SIGNOFF_DIR)
file mkdir $rundir

# Run-folder copies of the includes
foreach {source target} [list $env(SIGNOFF_HEADER) header.spice \
                             $env(SIGNOFF_NETLIST) cells.spice \
                             [file join $root spice didfabricpll.spice] didfabricpll.spice \
                             [file join $root build xschem vco_schematic.spice] schematic.spice] {
    if {![file exists $source]} { fail "missing $source" }
    set copy [file join $rundir $target]
    if {[file normalize $source] ne [file normalize $copy]} {
        file copy -force $source $copy
    }
}

# A drawn vco is extracted flat: xvco.xring.ring_a is xvco.xring_ring_a there
proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set cells [read_file [file join $rundir cells.spice]]
set flat [expr {[regexp -nocase -line {^\.subckt\s+vco\s} $cells]
                && ![regexp -nocase -line {^\.subckt\s+ring\s} $cells]}]

# Decks
cd $rundir
set cpu 0.0
foreach deck $decks {
    set source [file join $root benches $deck.sp]
    if {![file exists $source]} { fail "missing deck $source" }
    set text [read_file $source]
    if {$flat} { regsub -all {\.(xring|xregulator)\.} $text {.\1_} text }
    set handle [open [file join $rundir $deck.sp] w]
    puts -nonewline $handle $text
    close $handle
    set log [file join $rundir $deck.log]
    set times [file join $rundir $deck.time]
    set status [catch {
        exec -ignorestderr /usr/bin/time -f "%U %S" -o $times \
            ngspice -b $deck.sp -o $log >@ stdout 2>@ stderr
    } result]
    if {![file exists $log]} { fail "$deck: ngspice wrote no log ($result)" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    # ngspice can exit 0 after a failed analysis or measure
    foreach pattern {{^\s*error\M} {\merror:} {timestep too small} {singular matrix}
                     {simulations? aborted} {^\s*meas\S*\s.*failed} {is not available}} {
        if {[regexp -nocase -line -- $pattern $text line]} {
            fail "$deck: ngspice reported a failure ($line), see $log"
        }
    }
    if {$status} { fail "$deck: ngspice exited with an error: $result" }
    set handle [open $times]
    lassign [split [string trim [read $handle]]] user system
    close $handle
    set cpu [expr {$cpu + $user + $system}]
}

# Figures
set env(PYTHONPATH) $root
if {[catch {exec python3 -m measure.$bench $rundir >@ stdout 2>@ stderr} result]} {
    fail "measure.$bench failed: $result"
}
puts [format "cpu_s = %.1f" $cpu]
