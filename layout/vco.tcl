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
    # decap at the bottom, ten abutted units of five fingers: one guard ring
    # round all fifty would leave the middle of each 54 um finger beyond the
    # 15 um tap distance
    set b10 [expr {$y + 1.3}]
    set h10 [expr {54 + 1.79}]
    set w10 [expr {5 * 4.29 + 1.67}]
    set right [expr {$x + 1.0 + 10 * $w10}]
    for {set i 0} {$i < 10} {incr i} {
        set T(m10_$i) [mos reg_m10_$i nfet_01v8 270 4 5 [expr {$x + 0.5 + ($i + 0.5) * $w10}] [expr {$b10 + $h10 / 2}]]
    }
    rect metal1 $x $y $right [expr {$b10 - 0.21}]
    set yr [expr {$b10 + $h10 + 8.6}]
    # one row, bottoms aligned at yr: name device W L nf source gap-before
    # ("fill" pushes the rest to the right edge). From the left: enable gates
    # in the corner beside their ports; bias mirror together, diode first;
    # replica and main pairs nested about one axis (3 1 2 4) for matching;
    # replica diode; mirror load beside the pairs it loads; replica and pass
    # device side by side at the right edge, where vreg leaves
    set row {
        m16 pfet_01v8     1    0.15 1  vdd          0.5
        m14 pfet_01v8     1    0.15 1  vdd          1.0
        m17 nfet_01v8     0.5  0.15 1  vss          2.0
        m15 nfet_01v8     1    0.15 1  vss          1.0
        m11 nfet_01v8     4    2    1  vss          3.0
        m13 nfet_01v8     32   2    8  vss          1.0
        m12 nfet_01v8     108  2    27 vss          1.0
        m3  nfet_01v8_lvt 1.2  0.6  1  tail_replica 3.0
        m1  nfet_01v8_lvt 27   0.5  3  tail_main    1.0
        m2  nfet_01v8_lvt 27   0.5  3  tail_main    1.0
        m4  nfet_01v8_lvt 1.2  0.6  1  tail_replica 1.0
        m9  nfet_01v8_lvt 1.25 0.5  1  vss          3.0
        m5  pfet_01v8_lvt 45   0.5  5  vdd          3.0
        m6  pfet_01v8_lvt 45   0.5  5  vdd          2.0
        m8  pfet_01v8_lvt 40   0.5  4  vdd          fill
        m7  pfet_01v8_lvt 320  0.5  32 vdd          1.0
    }
    set used 5.0
    foreach {n dev W l nf s gap} $row {
        set used [expr {$used + $nf * ($l + 0.29) + 1.67 + ($gap eq "fill" ? 0 : $gap)}]
    }
    set cx $x
    set hmax 0
    foreach {n dev W l nf s gap} $row {
        set bw [expr {$nf * ($l + 0.29) + 1.67}]
        set bh [expr {double($W) / $nf + ([string match p* $dev] ? 1.84 : 1.79)}]
        set cx [expr {$cx + ($gap eq "fill" ? $right - $x - $used : $gap)}]
        set T($n) [mos reg_$n $dev $W $l $nf [expr {$cx + $bw / 2}] [expr {$yr + $bh / 2}]]
        set L($n) [list $cx [expr {$cx + $bw}] $s]
        set cx [expr {$cx + $bw}]
        set hmax [expr {max($hmax, $bh)}]
    }
    # pmos wells: the enable corner and the pass group
    rect nwell [lindex $L(m16) 0] $yr [lindex $L(m14) 1] [expr {$yr + 2.84}]
    rect nwell [lindex $L(m5) 0] $yr [lindex $L(m6) 1] [expr {$yr + $hmax}]
    rect nwell [lindex $L(m8) 0] $yr [lindex $L(m7) 1] [expr {$yr + $hmax}]
    # source rails under the row: vdd full height, vss below the tail bars
    rect metal1 [lindex $L(m16) 0] [expr {$yr - 1.6}] [lindex $L(m14) 1] [expr {$yr - 0.21}]
    rect metal1 [lindex $L(m5) 0] [expr {$yr - 1.6}] $right [expr {$yr - 0.21}]
    rect metal1 [lindex $L(m17) 0] [expr {$yr - 1.6}] [lindex $L(m9) 1] [expr {$yr - 1.0}]
    foreach {n lay} [array get L] {
        lassign $lay x1 x2 s
        lassign [dict get $T($n) s] sx1 sx2 sy
        lassign [dict get $T($n) b] bx by1 by2
        if {$s in {vss vdd}} { rect metal1 $sx1 [expr {$yr - 1.6}] $sx2 $sy }
        # body: left side of the guard ring down to the rail
        rect metal1 [expr {$bx - 0.115}] [expr {$yr - 1.6}] [expr {$bx + 0.115}] $by1
    }

    # tracks: above the row (gates and drains), below it (tails, vdd)
    set k 0
    foreach net {vreg gate mirror replica vctrl bias enable enable_b} {
        set ty($net) [expr {$yr + $hmax + 1.0 + 0.9 * $k}]
        incr k
    }
    set ty(tail_main) [expr {$yr - 2.2}]
    set ty(tail_replica) [expr {$yr - 3.1}]
    set ty(vdd) [expr {$yr - 4.0}]
    foreach net {vctrl bias enable} { set span($net) [list [expr {$x + 0.2}]] }
    set span(vreg) [list [expr {$right - 1.75}]]
    # gate (metal1) and drain (metal2) of each device to its track
    foreach {n term net} {
        m1 g vreg  m1 d mirror  m2 g vctrl  m2 d gate  m3 g replica  m3 d mirror
        m4 g vctrl  m4 d gate  m5 g mirror  m5 d mirror  m6 g mirror  m6 d gate
        m7 g gate  m8 g gate  m8 d replica  m9 g replica  m9 d replica
        m11 g bias  m11 d bias  m12 g bias  m13 g bias  m14 g enable  m14 d gate
        m15 g enable_b  m15 d bias  m16 g enable  m16 d enable_b
        m17 g enable  m17 d enable_b  m12 d tail_main  m13 d tail_replica
        m1 s tail_main  m2 s tail_main  m3 s tail_replica  m4 s tail_replica
    } {
        set t [dict get $T($n) $term]
        switch $term {
            g {
                lassign $t px py
                rect metal1 [expr {$px - 0.15}] [expr {$py - 0.2}] [expr {$px + 0.15}] [expr {$ty($net) + 0.15}]
                cut via1 $px $ty($net)
            }
            d {
                # from the right end of the drain bar, clear of the gate
                lassign $t dx1 dx2 py
                set px [expr {$dx2 + 0.2}]
                rect metal2 [expr {$dx2 - 0.2}] [expr {$py - 0.185}] [expr {$px + 0.15}] [expr {$py + 0.185}]
                wire metal2 0.3 $px $py $px $ty($net)
            }
            s {
                lassign $t sx1 sx2 py
                set px [expr {($sx1 + $sx2) / 2}]
                cut via1 $px $py
                wire metal2 0.3 $px $py $px $ty($net)
            }
        }
        cut via2 $px $ty($net)
        lappend span($net) $px
        lappend m2x $px
    }
    # vdd of the enable corner joins the pass group's rail below the row
    foreach px [list [expr {[lindex $L(m16) 0] + 1.0}] [expr {[lindex $L(m5) 0] + 0.5}]] {
        cut via1 $px [expr {$yr - 1.1}]
        wire metal2 0.3 $px [expr {$yr - 1.1}] $px $ty(vdd)
        cut via2 $px $ty(vdd)
        lappend span(vdd) $px
        lappend m2x $px
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        wire metal3 0.4 [lindex $xs 0] $ty($net) [lindex $xs end] $ty($net)
    }

    # decap: every stripe onto its metal2 bar (all vss), gates up to the vreg strap
    set sy1 [expr {$yr - 8.0}]
    rect metal3 [expr {$x + 0.5}] $sy1 $right [expr {$yr - 4.9}]
    for {set i 0} {$i < 10} {incr i} {
        lassign [dict get $T(m10_$i) d] dx1 dx2 yc10
        lassign [dict get $T(m10_$i) g] gx gy10
        lassign [dict get $T(m10_$i) b] bx by1 by2
        rect metal1 [expr {$bx - 0.115}] $y [expr {$bx + 0.115}] $by1
        set x0 [expr {$dx1 + 0.13 - 4.29}]
        for {set k 0} {$k <= 5} {incr k} {
            set xk [expr {$x0 + $k * 4.29}]
            if {$k % 2 == 0} { cut via1 $xk $yc10 }
            if {$k < 5} {
                set xg [expr {$xk + 2.145}]
                rect metal1 [expr {$xg - 0.15}] [expr {$gy10 - 1.14}] [expr {$xg + 0.15}] [expr {$yr - 6.3}]
                cut via1 $xg [expr {$yr - 6.45}]
                cut via2 $xg [expr {$yr - 6.45}]
            }
            # vss up from the bar to the row's vss rail, clear of other metal2
            if {$k % 2 == 1 && $xk > [lindex $L(m17) 0] + 0.5 && $xk < [lindex $L(m9) 1] - 0.5} {
                set clear 1
                foreach px $m2x { if {abs($px - $xk) < 1.0} { set clear 0 } }
                if {$clear} {
                    wire metal2 0.3 $xk $yc10 $xk [expr {$yr - 1.3}]
                    cut via1 $xk [expr {$yr - 1.3}]
                }
            }
        }
    }
    # pass device: drain bar up to a metal3 bar, out to the vreg strap at the edge
    lassign [dict get $T(m7) d] dx1 dx2 yc7
    for {set k 0} {$k < 16} {incr k} { cut via2 [expr {$dx1 + 0.13 + 2 * $k * 0.79}] $yc7 }
    rect metal3 $dx1 [expr {$yc7 - 1.0}] $right [expr {$yc7 + 1.0}]
    rect metal3 [expr {$right - 3.5}] $sy1 $right [expr {$ty(vreg) + 0.2}]
    return [dict create \
        vctrl  [list metal3 [expr {$x + 0.15}] $ty(vctrl)] \
        bias   [list metal3 [expr {$x + 0.15}] $ty(bias)] \
        enable [list metal3 [expr {$x + 0.15}] $ty(enable)] \
        vreg   [list metal3 [expr {$right - 0.15}] $yc7] \
        vdd    [list metal1 [expr {$right - 0.15}] [expr {$yr - 0.9}]] \
        vss    [list metal1 [expr {$right - 0.15}] [expr {$y + 0.5}]]]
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
