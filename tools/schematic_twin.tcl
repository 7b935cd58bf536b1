#------------------------------------------------------------------------------
# schematic_twin.tcl  vco schematic under its own names, beside a drawn vco
#------------------------------------------------------------------------------
# usage: tclsh tools/schematic_twin.tcl build/xschem/vco.spice OUT.spice
# Renames vco, regulator and ring to NAME_schematic, and the instances
# xregulator and xring to xtwin_regulator and xtwin_ring, so that device
# figures and device noise can come from the schematic in a run whose vco is
# the extracted one, with no second definition of a name and no probe that
# the drawn vco's renaming would touch.

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: schematic_twin.tcl vco.spice OUT.spice"
    exit 2
}
if {[catch {open $source} handle]} {
    puts stderr "schematic_twin.tcl: $handle"
    exit 1
}
set text [read $handle]
close $handle

set names {vco regulator ring}
set renamed 0
set lines {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    set last [lindex $words end]
    if {$first in {.subckt .ends} && [lindex $words 1] in $names} {
        set line [regsub {^(\S+\s+)(\S+)} $line "\\1\\2_schematic"]
        incr renamed
    } elseif {[string match {[xX]*} $first] && $last in $names} {
        # instance names apart from the drawn vco's probes too
        set line [regsub {\S+\s*$} $line "${last}_schematic"]
        set line [regsub {^x(regulator|ring)\s} $line {xtwin_\1 }]
    }
    lappend lines $line
}
if {$renamed < 3} {
    puts stderr "schematic_twin.tcl: $source lacks one of the subcircuits $names"
    exit 1
}
set handle [open $target w]
puts $handle "* [file tail $target]: written by tools/schematic_twin.tcl from [file tail $source]"
puts -nonewline $handle [join $lines \n]
close $handle
