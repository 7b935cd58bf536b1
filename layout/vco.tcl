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
# flip 1 mirrors it: gate contacts, bar and strap below the diffusion (g is
# the strap's lower end), source stripes up to a bar above the guard ring.
# Below 0.26 um with several fingers the kit alternates the gate contacts top
# and bottom (diffusion centred, wider pitch), so there the bottom gate bar
# joins the top one by metal2 at the right end, the drain bar sits w/4 above
# the diffusion centre and the source stripes meet in metal2 w/4 below it,
# dropping to the source bar at x1 (fingers of 1 um or more).
proc mos {name dev W l nf x y {flip 0}} {
    set w [expr {double($W) / $nf}]
    set alt [expr {$nf > 1 && $l < 0.26}]
    if {$alt} { set flip 0 }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf m 1 \
        guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 topc [expr {!$flip}] botc $flip \
        viagl 100 viagr 0 viagt 0 viagb 0
    select cell $name
    set bb [lmap v [box values] {magic::i2u $v}]
    move to [g [expr {$x - ([lindex $bb 2] - [lindex $bb 0]) / 2.0}]] \
            [g [expr {$y - ([lindex $bb 3] - [lindex $bb 1]) / 2.0}]]
    select clear
    # diffusion centre below the cell centre, fixed by the generator
    # (on it where the gate contacts alternate)
    set pch [string match p* $dev]
    set yc [expr {$y + ($alt ? 0 : ($pch ? -0.18 : -0.155)) * ($flip ? -1 : 1)}]
    set top [expr {$yc + $w / 2.0}]
    set bot [expr {$yc - $w / 2.0}]
    # finger pitch; wider where the contacts alternate
    set p [expr {$alt ? ([lindex $bb 2] - [lindex $bb 0] - 1.67) / $nf : $l + 0.29}]
    set x0 [expr {$x - $nf * $p / 2.0}]
    set xn [expr {$x + $nf * $p / 2.0}]
    # gate: bar over the contact heads, strap up across the guard ring
    set go [expr {$pch ? 0.205 : 0.16}]
    set g0 [expr {$flip ? $bot - $go - 0.23 : $top + $go}]
    rect metal1 $x0 $g0 $xn [expr {$g0 + 0.23}]
    set gy [expr {$flip ? $bot - 1.3 : $top + 1.3}]
    rect metal1 [expr {$x - 0.15}] [expr {$flip ? $gy : $g0}] [expr {$x + 0.15}] [expr {$flip ? $g0 + 0.23 : $gy}]
    if {$alt} {
        # bottom heads: their own bar, joined up at the right end
        set g1 [expr {$bot - $go - 0.23}]
        rect metal1 $x0 $g1 [expr {$xn + 0.58}] [expr {$g1 + 0.23}]
        rect metal1 $xn $g0 [expr {$xn + 0.58}] [expr {$g0 + 0.23}]
        set xj [expr {$xn + 0.45}]
        foreach yj [list [expr {$g0 + 0.115}] [expr {$g1 + 0.115}]] {
            rect via1 [expr {$xj - 0.13}] [expr {$yj - 0.13}] [expr {$xj + 0.13}] [expr {$yj + 0.13}]
            rect metal1 [expr {$xj - 0.13}] [expr {$yj - 0.18}] [expr {$xj + 0.13}] [expr {$yj + 0.18}]
        }
        rect metal2 [expr {$xj - 0.13}] [expr {$g1 - 0.065}] [expr {$xj + 0.13}] [expr {$g0 + 0.295}]
    }
    # source: even stripes down (flipped: up) across the guard ring onto a bar
    set sy [expr {$flip ? $top + 0.95 : $bot - 0.95}]
    set se [expr {$flip ? $top : $bot}]
    set xs_last $x0
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xk [expr {$x0 + $k * $p}]
        if {$alt} {
            cut via1 $xk [expr {$yc - $w / 4.0}]
        } else {
            rect metal1 [expr {$xk - 0.115}] [expr {min($sy,$se)}] [expr {$xk + 0.115}] [expr {max($sy,$se)}]
        }
        set xs_last $xk
    }
    set sb [expr {$flip ? $sy + 0.3 : $sy - 0.3}]
    rect metal1 [expr {$x0 - 0.115}] [expr {min($sy,$sb)}] [expr {$xs_last + 0.115}] [expr {max($sy,$sb)}]
    if {$alt} {
        rect metal2 [expr {$x0 - 0.13}] [expr {$yc - $w / 4.0 - 0.18}] [expr {$xs_last + 0.13}] [expr {$yc - $w / 4.0 + 0.18}]
        rect metal2 [expr {$x0 - 0.13}] [expr {$sy - 0.15}] [expr {$x0 + 0.13}] [expr {$yc - $w / 4.0}]
        cut via1 $x0 [expr {$sy - 0.15}]
        set yc [expr {$yc + $w / 4.0}]
    }
    # drain: a via on each odd stripe, joined in metal2
    for {set k 1} {$k <= $nf} {incr k 2} {
        cut via1 [expr {$x0 + $k * $p}] $yc
    }
    rect metal2 [expr {$x0 + $p - 0.13}] [expr {$yc - 0.18}] [expr {$x0 + (($nf % 2) ? $nf : $nf - 1) * $p + 0.13}] [expr {$yc + 0.18}]
    return [dict create g [list $x $gy] s [list [expr {$x0 - 0.115}] [expr {$xs_last + 0.115}] [expr {($sy + $sb) / 2.0}]] \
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
    # local helpers: every coordinate below is relative to x,y
    set ::ring_o [list $x $y]
    proc ring_r {layer x1 y1 x2 y2} { lassign $::ring_o ox oy; rect $layer [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}] }
    proc ring_w {layer w x1 y1 x2 y2} { lassign $::ring_o ox oy; wire $layer $w [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}] }
    proc ring_c {kinds x y} { lassign $::ring_o ox oy; foreach k $kinds { cut $k [expr {$x+$ox}] [expr {$y+$oy}] } }
    proc ring_m {name dev W l nf x y {flip 0}} {
        lassign $::ring_o ox oy
        set t [mos $name $dev $W $l $nf [expr {$x+$ox}] [expr {$y+$oy}] $flip]
        dict with t {}
        return [dict create g [list [expr {[lindex $g 0]-$ox}] [expr {[lindex $g 1]-$oy}]] \
            s [list [expr {[lindex $s 0]-$ox}] [expr {[lindex $s 1]-$ox}] [expr {[lindex $s 2]-$oy}]] \
            d [list [expr {[lindex $d 0]-$ox}] [expr {[lindex $d 1]-$ox}] [expr {[lindex $d 2]-$oy}]] \
            b [list [expr {[lindex $b 0]-$ox}] [expr {[lindex $b 1]-$oy}] [expr {[lindex $b 2]-$oy}]]]
    }
    # kit cell with its origin at x,y
    proc ring_cell {name cell x y} {
        lassign $::ring_o ox oy
        box [g [expr {$x+$ox}]] [g [expr {$y+$oy}]] [g [expr {$x+$ox}]] [g [expr {$y+$oy}]]
        select cell [getcell sky130_fd_sc_hd__$cell]
        identify $name
        select clear
    }
    # kit cell pin (li) to metal2: mcon on the pin, via1 at height vy
    proc ring_pin {px py vy} {
        ring_r mcon [expr {$px-0.085}] [expr {$py-0.085}] [expr {$px+0.085}] [expr {$py+0.085}]
        ring_r metal1 [expr {$px-0.145}] [expr {min($py-0.115,$vy-0.18)}] [expr {$px+0.145}] [expr {max($py+0.115,$vy+0.18)}]
        ring_r via1 [expr {$px-0.13}] [expr {$vy-0.13}] [expr {$px+0.13}] [expr {$vy+0.13}]
        ring_r metal2 [expr {$px-0.13}] [expr {$vy-0.18}] [expr {$px+0.13}] [expr {$vy+0.18}]
    }
    # a generated cell with its bounding box's lower-left corner at x,y
    proc ring_place {name x y} {
        lassign $::ring_o ox oy
        select cell $name
        move to [g [expr {$x+$ox}]] [g [expr {$y+$oy}]]
        select clear
    }
    # via height for a pin: clear of the cell's rails
    proc ring_vy {py yK} { expr {$py > $yK+2.0 ? $py-0.21 : ($py < $yK+0.6 ? $py+0.21 : $py)} }
    # a flipped pfet's source bar and guard up to the vreg rail at yr
    proc ring_up {P yr} {
        lassign [dict get $P s] x1 x2 sy
        ring_r metal1 $x1 $sy $x2 $yr
        lassign [dict get $P b] bx by1 by2
        ring_r metal1 [expr {$bx-0.115}] $by2 [expr {$bx+0.115}] $yr
    }
    # gate strap end at gy to a via stack at xv
    proc ring_gate {xg gy xv {kinds via1}} {
        ring_r metal1 [expr {min($xg,$xv)-0.18}] [expr {$gy-0.3}] [expr {max($xg,$xv)+0.18}] $gy
        ring_c $kinds $xv [expr {$gy-0.15}]
    }

    #--- vertical plan (um)
    set yK 5.0                 ;# kit row origin
    set yB 14.6                ;# bank vss rail
    set yT 72.0                ;# track of ring_a; ring_b, ring_c above
    set tp 1.8                 ;# track pitch, wide for little coupling
    set yh [expr {$yT - 1.3}]  ;# enable_quiet jog under the tracks
    set yV [expr {$yT + 2*$tp + 1.4}]  ;# ring vss rail
    set ynt [expr {$yV + 4.8}] ;# nfet diffusion tops
    set ynG [expr {$ynt + 1.3}]   ;# nfet gate straps up to here, pfet ones down
    set ypb [expr {$ynG + 1.3}]   ;# pfet diffusion bottoms (pfets flipped)
    set yR [expr {$ypb + 6.7}]    ;# vreg rail over the pfet sources
    set yE [expr {$yR + 0.85}]    ;# top edge pins
    set track [dict create ring_a $yT ring_b [expr {$yT+$tp}] ring_c [expr {$yT+2*$tp}]]
    # bank columns at X, their switches at X+9.7, each stage over its column
    set col {a 25.6 b 37.2 c 48.8}
    set xsw0 9.7
    set xend [expr {[dict get $col c] + $xsw0 + 1.1}]

    #--- supply buses at the left edge, metal2
    ring_r metal2 2.0 4.5 3.0 [expr {$yV+0.4}]     ;# vss
    ring_r metal2 0.4 7.3 1.4 17.4                 ;# vdd
    ring_r metal2 0.4 [expr {$yV+1.0}] 1.6 [expr {$yR+0.3}]   ;# vreg
    # two vias or more on each rail for the ring's current
    foreach yy [list $yK $yB $yV] { foreach xx {2.25 2.75} { ring_c via1 $xx $yy } }
    foreach xx {0.65 1.15} { ring_c via1 $xx [expr {$yK+2.72}] }
    ring_c via1 0.9 16.93
    foreach xx {0.65 1.1 1.55} { ring_c via1 $xx $yR }

    #--- ring stages: a row of three, each over its own bank column
    # nfet below a flipped pfet, their gate straps meeting at ynG; output riser
    # (metal2) at xs-0.55, input riser at xs+1.2.
    # Three equal metal3 tracks under the row carry ring_a/b/c; the strap of
    # each bank column rises at xs-0.6 onto its node's track.
    set n 1
    foreach {st in out} {a ring_c ring_a b ring_a ring_b c ring_b ring_c} {
        set xs [expr {[dict get $col $st] + 3.5}]
        # minimum length: gate contacts alternate, diffusion centred
        set N [ring_m ring_m$n nfet_01v8_lvt 10 0.15 4 $xs [expr {$ynt - 1.25}]]
        set P [ring_m ring_m[expr {$n+1}] pfet_01v8_lvt 24 0.35 8 $xs [expr {$ypb + 1.5 - 0.18}] 1]
        incr n 2
        if {$st ne "a"} {
            lassign [dict get $N s] x1 x2 sy
            ring_r metal1 $x1 $yV $x2 $sy
            lassign [dict get $N b] bx by1
            ring_r metal1 [expr {$bx-0.115}] $yV [expr {$bx+0.115}] $by1
        }
        set sA($st) [dict get $N s]
        ring_up $P $yR
        # output: pfet drain down to the nfet's drain bar in metal2, then in
        # metal3 over the nfet's metal2 source bar, metal2 across the tracks
        set yo [dict get $track $out]
        set ydn [lindex [dict get $N d] 2]
        set yj [expr {$yT + 2*$tp + 0.8}]
        ring_w metal2 0.3 [expr {$xs-0.55}] [lindex [dict get $P d] 2] [expr {$xs-0.55}] $ydn
        ring_c via2 $xs $ydn
        ring_w metal3 0.3 $xs $ydn $xs $yj
        ring_c via2 $xs $yj
        ring_w metal2 0.3 $xs $yj [expr {$xs-0.55}] $yj
        ring_w metal2 0.3 [expr {$xs-0.55}] $yj [expr {$xs-0.55}] $yo
        ring_c via2 [expr {$xs-0.55}] $yo
        # input: the two gate straps meet at ynG, from the previous node's
        # track on the nfet's own gate joiner, right of its source bar
        set yi [dict get $track $in]
        set gn [lindex [dict get $N g] 1]
        set xi [expr {[lindex [dict get $N s] 1] - 0.115 + 0.45}]
        ring_gate $xs $gn $xi
        ring_w metal2 0.3 $xi [expr {$gn-0.15}] $xi $yi
        ring_c via2 $xi $yi
        set dP($st) [dict get $P d]
    }
    # equal tracks for the three nodes, the same environment for each;
    # ring_a runs on to the output taps' inputs
    set xt0 [expr {[dict get $col a] + 2.85}]
    set xt1 [expr {[dict get $col c] + 5.1}]
    dict for {net yy} $track {
        ring_w metal3 0.4 [expr {$net eq "ring_a" ? 15.8 : $xt0}] $yy $xt1 $yy
    }

    #--- enable foot M7 (drain joined to stage a's nfet source) and pull-up M8
    # beside stage a: shortest enable_source and M8-to-ring_a
    set x7 22.2
    # contacts alternate at this length: diffusion centred on the cell
    set N [ring_m ring_m7 nfet_01v8_lvt 24 0.15 8 $x7 [expr {$ynt - 1.5}]]
    set P [ring_m ring_m8 pfet_01v8_lvt 2 0.35 1 $x7 [expr {$ypb + 1.0 - 0.18}] 1]
    lassign [dict get $N s] x1 x2 sy
    ring_r metal1 $x1 $yV $x2 $sy
    lassign [dict get $N b] bx by1
    ring_r metal1 [expr {$bx-0.115}] $yV [expr {$bx+0.115}] $by1
    # its odd stripes (enable_source) over to stage a's nfet source bar
    set yd [lindex [dict get $N d] 2]
    # onto the metal2 source bar of stage a's nfet, w/4 below its centre
    set xa [expr {[lindex $sA(a) 0] + 0.015}]
    set xd7 [expr {[lindex [dict get $N d] 1] - 0.13}]
    ring_c via2 $xd7 $yd
    ring_w metal3 0.3 $xd7 $yd $xa $yd
    ring_c via2 $xa $yd
    ring_w metal2 0.26 $xa $yd $xa [expr {$ynt - 1.875}]
    ring_up $P $yR
    # M8 drain joins stage a's pfet drain
    lassign [dict get $P d] x1 x2 yd
    set ya [lindex $dP(a) 2]
    ring_r metal2 $x1 [expr {$yd-0.18}] $x2 [expr {$ya+0.15}]
    ring_r metal2 $x1 [expr {$ya-0.15}] [expr {[lindex $dP(a) 0]+0.1}] [expr {$ya+0.15}]
    # gates: enable_quiet from the buffer, down at xe
    set xe [expr {$x7 - 2.4}]
    set gn [lindex [dict get $N g] 1]
    ring_gate $x7 $gn $xe
    ring_w metal2 0.3 $xe [expr {$gn-0.15}] $xe $yh

    #--- output taps beside ring_a: TG, osc inverter, tap inverters
    # columns: nfet below pfet as in the stages, drains joined at x+0.27;
    # the two inverters on ring_a nearest stage a, each output beside its load
    set xtg 8.8
    set xosc 11.8
    set cols [list 15 $xtg 1 2 tg  11 $xosc 2 4 osc  9 14.8 2.5 5 tap  13 17.8 2 4 tapb]
    foreach {k xc wn wp role} $cols {
        set N [ring_m ring_m$k nfet_01v8_lvt $wn 0.15 1 $xc [expr {$ynt - $wn/2.0 + 0.155}]]
        set tg [expr {$role eq "tg"}]
        # the gate's pfet upright and raised: its gate is not the nfet's
        set P [ring_m ring_m[expr {$k+1}] pfet_01v8_lvt $wp 0.35 1 $xc \
            [expr {$tg ? $ypb + 0.8 + $wp/2.0 + 0.18 : $ypb + $wp/2.0 - 0.18}] [expr {!$tg}]]
        set yn [lindex [dict get $N d] 2]
        set yp [lindex [dict get $P d] 2]
        set gn [lindex [dict get $N g] 1]
        set gp [lindex [dict get $P g] 1]
        lassign [dict get $N b] bx by1
        ring_r metal1 [expr {$bx-0.115}] $yV [expr {$bx+0.115}] $by1
        lassign [dict get $P b] bx by1 by2
        ring_r metal1 [expr {$bx-0.115}] $by2 [expr {$bx+0.115}] $yR
        set xo [expr {$xc+0.27}]
        if {$tg} {
            # transmission gate: drains on tap_b, sources on osc_b
            ring_w metal2 0.36 $xo [expr {$ynt-1.0}] $xo $yp
            ring_c via2 $xo [expr {$ynt-1.0}]
            lassign [dict get $N s] x1 x2 sn
            lassign [dict get $P s] x1p x2p sp
            ring_c via1 [expr {$xc-0.22}] $sn
            ring_c via1 [expr {$xc-0.32}] $sp
            ring_w metal2 0.3 [expr {$xc-0.27}] $sn [expr {$xc-0.27}] $yE
            set port(osc_b) [list metal2 [expr {$xc-0.27}] $yE]
            # nfet gate on vreg (the pfet's guard), pfet gate down to vss
            ring_r metal1 [expr {$bx-0.115}] [expr {$gn-0.3}] [expr {$xc+0.15}] $gn
            ring_r metal1 [expr {$bx-0.115}] [expr {$gn-0.3}] [expr {$bx+0.115}] [expr {$by1+0.05}]
            ring_gate $xc $gp [expr {$xc+1.2}]
            ring_w metal2 0.3 [expr {$xc+1.2}] [expr {$gp-0.15}] [expr {$xc+1.2}] $yV
            ring_c via1 [expr {$xc+1.2}] $yV
            continue
        }
        lassign [dict get $N s] x1 x2 sy
        ring_r metal1 $x1 $yV $x2 $sy
        lassign [dict get $P s] x1 x2 sy
        ring_r metal1 $x1 $sy $x2 $yR
        ring_w metal2 0.36 $xo $yn $xo $yp
        set xi [expr {$xc+1.2}]
        ring_gate $xc $gn $xi [expr {$role eq "osc" ? {via1 via2} : "via1"}]
        switch $role {
            osc {
                ring_w metal2 0.36 $xo $yp $xo $yE
                set port(osc) [list metal2 $xo $yE]
            }
            tap {
                # tap to the osc inverter's input
                ring_c via2 $xo [expr {$gn-0.15}]
                ring_w metal3 0.3 $xo [expr {$gn-0.15}] [expr {$xosc+1.2}] [expr {$gn-0.15}]
            }
            tapb {
                # tap_b under the other columns to the gate's drains
                ring_c via2 $xo [expr {$ynt-1.0}]
                ring_w metal2 0.36 $xo [expr {$ynt-1.0}] $xo $yn
                ring_w metal3 0.3 $xo [expr {$ynt-1.0}] [expr {$xtg+0.27}] [expr {$ynt-1.0}]
            }
        }
        if {$role in {tap tapb}} {
            ring_w metal2 0.3 $xi [expr {$gn-0.15}] $xi $yT
            ring_c via2 $xi $yT
        }
    }

    #--- rails of the ring row, metal1, and the one nwell of its PMOS (vreg)
    set xrail [expr {[dict get $col c] + 7.0}]
    ring_r metal1 1.75 [expr {$yV-0.25}] [expr {$xrail+0.25}] [expr {$yV+0.4}]
    ring_r metal1 0.4 [expr {$yR-0.3}] $xrail [expr {$yR+0.3}]
    ring_r nwell 7.4 [expr {$ypb-1.1}] [expr {$xrail-0.05}] [expr {$ypb+5.74}]

    #--- band bank: per node a column of seven units, unit 0 at the top
    # MIM left, its nfet switch right; top plates joined by a metal4 strap
    set capw {7.5 6.78 6.13 5.53 4.99 4.51 4.07}
    set sww  {6.6 5.4 4.4 3.65 3.0 2.45 2.05}
    set b 16.4
    for {set k 6} {$k >= 0} {incr k -1} {
        set bk($k) $b
        set s [expr {[lindex $sww $k] + 3.3}]
        # MIMs 1.8 um apart where a unit outgrows its switch
        if {$k > 0} {
            set s [expr {max($s, 1.8 + ([lindex $sww $k] + [lindex $capw $k]) / 2.0
                                 - ([lindex $sww $k-1] - [lindex $capw $k-1]) / 2.0)}]
        }
        set b [expr {$b + $s}]
    }
    set cn 1
    foreach {st X} $col {
        set xsw [expr {$X + $xsw0}]
        for {set k 0} {$k < 7} {incr k} {
            set w [lindex $capw $k]
            set W [lindex $sww $k]
            set yc [expr {$bk($k) + $W/2.0}]
            set c [expr {$cn + $k}]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ring_c$c w $w l $w
            ring_place ring_c$c $X [expr {$yc-$w/2.0-0.2}]
            set S [ring_m ring_m[expr {16 + $c}] nfet_01v8 $W 0.15 1 $xsw [expr {$yc + 0.155}]]
            # bottom plate to the switch drain
            ring_r metal3 [expr {$X+$w+1.7}] [expr {$yc-0.3}] [expr {$xsw+0.47}] [expr {$yc+0.3}]
            ring_c via2 [expr {$xsw+0.22}] $yc
            # source to the column's vss line (the guard's left side)
            lassign [dict get $S s] x1 x2 sy
            ring_r metal1 [expr {$xsw-0.905}] [expr {$sy-0.15}] $x2 [expr {$sy+0.15}]
            # gate onto the line unit_on<k>
            set gy($k) [expr {[lindex [dict get $S g] 1] - 0.13}]
            ring_c via1 $xsw $gy($k)
        }
        incr cn 7
        ring_r metal1 [expr {$xsw-0.905}] $yB [expr {$xsw-0.675}] [expr {$bk(0)+[lindex $sww 0]+0.8}]
        ring_r metal4 [expr {$X+2.5}] [expr {$bk(6)+1.2-[lindex $capw 6]/2.0+0.4}] [expr {$X+3.3}] [expr {[dict get $track ring_$st]+0.3}]
        ring_c via3 [expr {$X+2.9}] [dict get $track ring_$st]
    }
    ring_w metal1 0.5 2.0 $yB $xend $yB

    #--- kit cells: decoder row (vdd) and the quiet buffer (vdd_quiet), one row
    # under the strip left of the bank, so each unit_on rises straight to its
    # row of switches; the buffer last, under the enable foot
    set xk 7.2
    ring_cell ring_tap0 tapvpwrvgnd_1 $xk $yK
    set xk [expr {$xk + 0.46}]
    # cell, width, then pin net x y (cell's own um); band pins drop to buses
    set dec {
        nor3_1 1.84 {band0 1.615 0.85 band1 0.695 1.53 band2 0.235 1.19 unit_on0 0.235 2.21}
        nor2_1 1.38 {band1 1.15 1.19 band2 0.23 1.19 unit_on1 0.235 2.21}
        a21oi_1 1.84 {band1 1.15 1.19 band0 1.61 1.19 band2 0.23 0.85 unit_on2 0.23 2.21}
        inv_1 1.38 {band2 0.445 1.19 unit_on3 0.905 1.53}
        o21ai_1 1.84 {band1 0.235 1.19 band0 0.695 2.21 band2 1.61 1.53 unit_on4 1.155 2.21}
        nand2_1 1.38 {band1 1.145 1.19 band2 0.225 1.19 unit_on5 0.685 0.51}
        nand3_1 1.84 {band0 1.615 1.19 band1 1.155 1.19 band2 0.235 1.19 unit_on6 0.695 0.51}
    }
    set bus [dict create enable 1.5 band2 2.3 band1 3.1 band0 3.9]
    set n 1
    foreach {cell wd pins} $dec {
        ring_cell ring_x$n $cell $xk $yK
        foreach {net px py} $pins {
            set px [expr {$xk + $px}]
            set py [expr {$yK + $py}]
            if {[string match unit_on* $net]} {
                set k [string index $net end]
                ring_pin $px $py [ring_vy $py $yK]
                set vy [ring_vy $py $yK]
                ring_w metal2 0.26 $px $vy $px [expr {$yK+3.5}]
                ring_c via2 $px [expr {$yK+3.5}]
                ring_w metal3 0.3 $px [expr {$yK+3.5}] $px $gy($k)
                ring_c via2 $px $gy($k)
                ring_w metal2 0.3 $px $gy($k) [expr {$xend-0.8}] $gy($k)
            } else {
                ring_pin $px $py [ring_vy $py $yK]
                ring_w metal2 0.26 $px [ring_vy $py $yK] $px [dict get $bus $net]
                ring_c via2 $px [dict get $bus $net]
            }
        }
        set xk [expr {$xk + $wd}]
        incr n
    }
    set xd $xk
    set xk [expr {$xk + 2.0}]
    ring_cell ring_tap1 tapvpwrvgnd_1 $xk $yK
    set xk [expr {$xk + 0.46}]
    ring_cell ring_x8 buf_4 $xk $yK
    set xq [expr {$xk + 1.615}]
    ring_pin [expr {$xk + 0.235}] [expr {$yK+1.19}] [expr {$yK+1.19}]
    ring_w metal2 0.26 [expr {$xk+0.235}] [expr {$yK+1.19}] [expr {$xk+0.235}] 1.5
    ring_c via2 [expr {$xk+0.235}] 1.5
    # enable_quiet up to the foot and pull-up
    ring_pin $xq [expr {$yK+1.19}] [expr {$yK+1.19}]
    ring_w metal2 0.26 $xq [expr {$yK+1.19}] $xq [expr {$yK+3.5}]
    ring_c via2 $xq [expr {$yK+3.5}]
    ring_w metal3 0.3 $xq [expr {$yK+3.5}] $xq $yh
    ring_c via2 $xq $yh
    ring_w metal2 0.3 $xe $yh $xq $yh
    # band and enable buses, their lines up to the top edge (the deepest bus
    # leftmost, so that no bus crosses another's line)
    foreach {net xl} {enable 4.0 band2 4.8 band1 5.6 band0 6.4} {
        set yy [dict get $bus $net]
        ring_w metal3 0.4 $xl $yy [expr {$net eq "enable" ? $xk+0.235 : $xd-0.2}] $yy
        ring_w metal3 0.4 $xl $yy $xl $yE
        set port($net) [list metal3 $xl $yE]
    }
    # rails: vss joined through the gap, vdd to the bus; buffer rail is vdd_quiet
    ring_w metal1 0.48 2.0 $yK [expr {$xk + 2.76}] $yK
    ring_w metal1 0.48 0.4 [expr {$yK+2.72}] 7.3 [expr {$yK+2.72}]

    #--- quiet rail: R1 (bent by the kit's generator, 2 x 50 um) and M38
    # R1 in the strip beside the bank, both ends low over the buffer's tap;
    # M38 under the bank
    set xr 20.6
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 ring_r1 w 0.69 l 50 snake 1 nx 2 m 1
    ring_place ring_r1 [expr {$xr-1.58}] 15.2
    set yt [expr {15.2 + 26.99 - 25.26}]
    ring_c mcon [expr {$xr-0.585}] $yt
    ring_c mcon [expr {$xr+0.585}] $yt
    ring_w metal1 0.3 0.4 $yt [expr {$xr-0.585}] $yt
    # vdd to the edge bus; vdd_quiet down to the buffer's rail at its tap
    set xq1 [expr {$xk-0.23}]
    ring_w metal1 0.3 [expr {$xr+0.585}] $yt $xq1 $yt
    ring_c via1 $xq1 $yt
    ring_w metal2 0.3 $xq1 $yt $xq1 [expr {$yK+2.72}]
    ring_c via1 $xq1 [expr {$yK+2.72}]
    set x38 36.35
    set Q [ring_m ring_m38 nfet_01v8 20 10 2 $x38 7.5]
    # vdd_quiet along the bottom edge to M38's gate
    ring_w metal1 0.4 [expr {$xk+2.28}] 0.5 [expr {$x38-2.8}] 0.5
    foreach xx [list [expr {$xk+2.48}] [expr {$x38-3.0}]] { ring_c via1 $xx 0.5 }
    ring_w metal2 0.26 [expr {$xk+2.48}] 0.5 [expr {$xk+2.48}] [expr {$yK+2.72}]
    ring_c via1 [expr {$xk+2.48}] [expr {$yK+2.72}]
    set g0 [expr {[lindex [dict get $Q g] 1] - 1.025}]
    ring_w metal2 0.3 [expr {$x38-3.0}] 0.5 [expr {$x38-3.0}] $g0
    ring_c via1 [expr {$x38-3.0}] $g0
    # M38's source, drain and body on vss
    lassign [dict get $Q s] x1 x2 sy
    lassign [dict get $Q b] bx
    ring_r metal1 [expr {$bx-0.115}] [expr {$sy-0.15}] [expr {$x1+0.3}] [expr {$sy+0.15}]
    ring_r metal1 [expr {$bx-0.115}] [expr {$sy-0.15}] [expr {$bx+0.115}] [lindex [dict get $Q b] 1]
    ring_w metal2 0.3 $x38 [lindex [dict get $Q d] 2] $x38 $sy
    ring_c via1 $x38 $sy
    ring_r metal1 [expr {$xk + 2.7}] [expr {$yK-0.24}] [expr {$bx + 0.115}] [expr {$yK+0.24}]

    # ports: supplies on the left edge buses, signals at the top edge
    set port(vdd)  {metal2 0.9 9.2}
    set port(vreg) [list metal2 1.0 [expr {$yR-3.0}]]
    set port(vss)  {metal2 2.5 40.0}
    set ports [dict create]
    foreach net {vreg band0 band1 band2 enable osc osc_b vdd vss} {
        lassign $port($net) l px py
        dict set ports $net [list $l [expr {$px+$x}] [expr {$py+$y}]]
    }
    return $ports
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
    # regulator at the left, ring 7.8 um to the right of it, bottoms aligned
    set r [regulator 0 0]
    set xr 240.0
    set k [ring $xr 0]
    # VREG: the regulator's strap, across the gap and up to the ring's bus
    # in metal3, 16 um then 3 um wide
    rect metal3 232.0 60.0 239.0 76.0
    rect metal3 236.0 60.0 239.0 89.0
    rect metal3 236.0 86.0 [expr {$xr + 1.6}] 89.0
    foreach yv {86.6 87.5 88.4} { cut via2 [expr {$xr + 1.04}] $yv }
    # VDD: the regulator's metal1 rail down the gap onto the ring's bus
    rect metal1 232.0 64.5 234.5 65.5
    cut via1 234.0 65.0
    wire metal2 1.0 234.0 65.0 234.0 12.0
    wire metal2 1.0 234.0 12.0 [expr {$xr + 0.9}] 12.0
    # VSS: the regulator's bottom rail, under the ring's VDD bus onto its VSS bus
    rect metal1 232.0 0.0 236.0 1.09
    cut via1 235.5 0.55
    wire metal2 1.0 235.5 0.55 235.5 3.0
    wire metal2 1.0 235.5 3.0 [expr {$xr + 2.5}] 3.0
    wire metal2 1.0 [expr {$xr + 2.5}] 3.0 [expr {$xr + 2.5}] 5.0
    # enable: from the ring's top over both parts to the regulator's left end
    lassign [dict get $k enable] - xe ye
    lassign [dict get $r enable] - xl yl
    wire metal3 0.3 $xe $ye $xe 96.0
    wire metal3 0.3 $xe 96.0 -3.0 96.0
    wire metal3 0.3 -3.0 96.0 -3.0 $yl
    wire metal3 0.3 -3.0 $yl $xl $yl
    # ports
    foreach net {vctrl bias} { pin $net {*}[dict get $r $net] }
    foreach net {band0 band1 band2 osc osc_b} { pin $net {*}[dict get $k $net] }
    pin enable metal3 -3.0 90.0
    pin vreg metal3 237.5 75.0
    pin vdd metal2 234.0 40.0
    pin vss metal2 235.5 2.0
}
select top cell
gds write $out/$top.gds
quit -noprompt
