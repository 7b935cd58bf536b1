#------------------------------------------------------------------------------
# netlist.tcl  one xschem schematic to a SPICE subcircuit
#------------------------------------------------------------------------------
# usage: tclsh tools/netlist.tcl xschem/CELL.sch OUTDIR

lassign $argv schematic outdir
if {$schematic eq "" || $outdir eq ""} {
    puts stderr "usage: netlist.tcl CELL.sch OUTDIR"
    exit 2
}
set cell [file rootname [file tail $schematic]]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
file mkdir $outdir

# xschem exits 1 with no netlist when HOME has no .xschem
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file normalize build/home]
}
file mkdir [file join $env(HOME) .xschem]

set target [file join $outdir $cell.spice]
file delete -force $target
set status [catch {
    exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file normalize [file dirname $schematic]]" \
        -o $outdir $schematic 2>@1
} output]
if {$status || ![file exists $target]} {
    puts stderr "netlist.tcl: xschem failed on $schematic\n$output"
    exit 1
}

# An unplaced symbol netlists as a comment, so refuse it
set handle [open $target]
set text [read $handle]
close $handle
if {[string match "*IS MISSING*" $text]} {
    puts stderr "netlist.tcl: $target has a missing symbol"
    exit 1
}
if {![regexp -line "^\\.subckt $cell " $text]} {
    puts stderr "netlist.tcl: $target has no .subckt $cell"
    exit 1
}
