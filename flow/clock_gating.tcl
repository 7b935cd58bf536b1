#------------------------------------------------------------------------------
# clock_gating.tcl  flip-flops of the routed block by clock source
#------------------------------------------------------------------------------
# usage: openroad -exit -no_init -no_splash flow/clock_gating.tcl, from the
# project's root, with TIMING_RESULTS set to the flow's results folder.
# Follows each flip-flop's clock pin back through clock buffers and
# inverters to a port or a clock gate, and prints the counts.
if {![info exists ::env(TIMING_RESULTS)]} { error "clock_gating.tcl: TIMING_RESULTS is not set" }
read_db $::env(TIMING_RESULTS)/6_final.odb
set block [ord::get_db_block]

# the port or clock gate behind a clock pin
proc clock_source {iterm} {
    set net [$iterm getNet]
    for {set depth 0} {$net ne "NULL" && $depth < 32} {incr depth} {
        foreach bterm [$net getBTerms] { return [$bterm getName] }
        set driver ""
        foreach candidate [$net getITerms] {
            if {[$candidate isOutputSignal]} { set driver $candidate }
        }
        if {$driver eq ""} { return "undriven" }
        set master [[[$driver getInst] getMaster] getName]
        if {[string match "sky130_fd_sc_hd__dlclkp*" $master]} { return "gate" }
        if {![regexp {__(clkbuf|buf|clkinv|inv|clkinvlp|clkdlybuf4s\d+)_\d+$} $master]} {
            return "through $master"
        }
        set net [[[$driver getInst] findITerm A] getNet]
    }
    return "unresolved"
}

set counts [dict create]
set gates 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    if {[string match "sky130_fd_sc_hd__dlclkp*" $name]} {
        incr gates
        continue
    }
    if {![$master isSequential]} continue
    set clock ""
    foreach pin {CLK CLK_N GATE GATE_N} {
        set iterm [$inst findITerm $pin]
        if {$iterm ne "NULL"} { set clock $iterm; break }
    }
    if {$clock eq ""} { error "clock_gating.tcl: no clock pin on [$inst getName] ($name)" }
    dict incr counts [clock_source $clock]
}

foreach source [dict keys $counts] {
    if {$source ni {gate reference_clock feedback}} {
        error "clock_gating.tcl: [dict get $counts $source] flip-flops clocked from $source"
    }
}
proc counted {counts key} { expr {[dict exists $counts $key] ? [dict get $counts $key] : 0} }
puts "clock_gates = $gates"
puts "flops_gated = [counted $counts gate]"
puts "flops_always_on = [counted $counts reference_clock]"
puts "flops_feedback = [counted $counts feedback]"
