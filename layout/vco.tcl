#------------------------------------------------------------------------------
# vco.tcl  layout of vco: regulator, replica, decap, ring and band bank
#------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
# Writes build/layout/vco.gds and vco.mag; all sizes follow xschem/*.sch.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

#------------------------------------------------------------------------------
# Drawing primitives (um)
#------------------------------------------------------------------------------
# coordinates snap to the 5 nm grid
proc g {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# wire of width w from x1,y1 to x2,y2 (horizontal or vertical)
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
# contact centred at x,y, drawn by the kit's own via procedure
proc cut {kind x y {size 0}} {
    array set min {mcon 0.18 via1 0.27 via2 0.29 via3 0.33}
    set h [expr {max($size, $min($kind)) / 2.0}]
    box [g [expr {$x - $h}]] [g [expr {$y - $h}]] [g [expr {$x + $h}]] [g [expr {$y + $h}]]
    sky130::${kind}_draw
}
# port: a square of metal in the top cell, labelled
proc pin {net layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [g $x] [g $y] [g $x] [g $y]
    label $net c $layer
    port make
}

#------------------------------------------------------------------------------
# MOS of the kit's generator, with its own guard ring (the body tie)
#------------------------------------------------------------------------------
# W is the total width, as in the schematic. Terminals, returned as a dict:
#   g  {x y}       top of the gate strap, metal1, above the guard ring
#   s  {x1 x2 y}   source bar below the guard ring, metal1 (even stripes)
#   d  {x1 x2 y}   drain bar across the diffusion, metal2 (odd stripes)
#   b  {x y1 y2}   left side of the guard ring, metal1
proc mos {name dev W l nf x y} {
    set w [expr {double($W) / $nf}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf m 1 \
        guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 topc 1 botc 0 \
        viagl 100 viagr 0 viagt 0 viagb 0
    select cell $name
    set bb [lmap v [box values] {magic::i2u $v}]
    move to [g [expr {$x - ([lindex $bb 2] - [lindex $bb 0]) / 2.0}]] \
            [g [expr {$y - ([lindex $bb 3] - [lindex $bb 1]) / 2.0}]]
    select clear
    # diffusion centre below the cell centre, fixed by the generator
    set pch [string match p* $dev]
    set yc [expr {$y + ($pch ? -0.18 : -0.155)}]
    set top [expr {$yc + $w / 2.0}]
    set bot [expr {$yc - $w / 2.0}]
    set p [expr {$l + 0.29}]
    set x0 [expr {$x - $nf * $p / 2.0}]
    set xn [expr {$x + $nf * $p / 2.0}]
    # gate: bar over the contact heads, strap up across the guard ring
    set g0 [expr {$top + ($pch ? 0.205 : 0.16)}]
    rect metal1 $x0 $g0 $xn [expr {$g0 + 0.23}]
    set gy [expr {$top + 1.3}]
    rect metal1 [expr {$x - 0.15}] $g0 [expr {$x + 0.15}] $gy
    # source: even stripes down across the guard ring onto a bar
    set sy [expr {$bot - 0.95}]
    set xs_last $x0
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xk [expr {$x0 + $k * $p}]
        rect metal1 [expr {$xk - 0.115}] $sy [expr {$xk + 0.115}] [expr {$bot + 0.2}]
        set xs_last $xk
    }
    rect metal1 [expr {$x0 - 0.115}] [expr {$sy - 0.3}] [expr {$xs_last + 0.115}] $sy
    # drain: a via on each odd stripe, joined in metal2
    for {set k 1} {$k <= $nf} {incr k 2} {
        cut via1 [expr {$x0 + $k * $p}] $yc
    }
    rect metal2 [expr {$x0 + $p - 0.13}] [expr {$yc - 0.18}] [expr {$x0 + (($nf % 2) ? $nf : $nf - 1) * $p + 0.13}] [expr {$yc + 0.18}]
    return [dict create g [list $x $gy] s [list [expr {$x0 - 0.115}] [expr {$xs_last + 0.115}] [expr {$sy - 0.15}]] \
        d [list [expr {$x0 + $p - 0.13}] [expr {$x0 + (($nf % 2) ? $nf : $nf - 1) * $p + 0.13}] $yc] \
        b [list [expr {$x0 - 0.57}] $bot $top]]
}

#------------------------------------------------------------------------------
# Regulator: amplifier, pass device, replica, bias mirror and decap
#------------------------------------------------------------------------------
# Draws xschem/regulator.sch with its lower-left corner at x,y. Returns the
# points of its ports as a dict: net -> {layer x y}.
proc regulator {x y} {
    return [dict create]
}

#------------------------------------------------------------------------------
# Ring: three stages, output taps, band bank, decoder and quiet rail
#------------------------------------------------------------------------------
# Draws xschem/ring.sch with its lower-left corner at x,y. Returns the points
# of its ports as a dict: net -> {layer x y}.
proc ring {x y} {
    return [dict create]
}

#------------------------------------------------------------------------------
# Top cell
#------------------------------------------------------------------------------
# VCO_CELL = regulator or ring draws that part alone, with its ports
# labelled, for its own LVS.
set top [expr {[info exists env(VCO_CELL)] ? $env(VCO_CELL) : "vco"}]
load $top
if {$top ne "vco"} {
    dict for {net p} [$top 0 0] { pin $net {*}$p }
} else {
    # TODO: the two parts and the nets between them
}
select top cell
gds write $out/$top.gds
save $out/$top.mag
quit -noprompt
