# Gurquad OTA layout: amplifier, CMFB and input sinks, each a leaf cell

# Every cell is drawn about x = 0, its axis. Units of an interdigitated pair sit at mirrored
# places, and a unit right of the axis takes the odd strips as source, so that it is the
# mirror image of its partner on the left.

# space between the end strips of two units, and the cell in work
set gap 0.8
set top ""
set generated [dict create]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc vertical {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# vertical between two vias, with the ends past them that the via rules want
proc riser {layer x y1 y2 {half 0.2}} {
    vertical $layer $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] $half
}

proc via {layer x y} {
    set half [expr {$layer eq "via5" ? 0.31 : 0.1}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal(first) up to metal(last + 1), each step along y, with pads between
proc ladder {x y first last {step 0.6}} {
    for {set k $first} {$k <= $last} {incr k} {
        set at [expr {$y + ($k - $first) * $step}]
        via via$k $x $at
        if {$k < $last} {
            set half [expr {$k + 1 == 5 ? 0.5 : 0.25}]
            rect metal[expr {$k + 1}] [expr {$x - $half}] [expr {min($at, $at + $step) - $half}] \
                [expr {$x + $half}] [expr {max($at, $at + $step) + $half}]
        }
    }
}

# a kit resistor or capacitor placed by its centre
proc passive {cx cy args} {
    set cell [generate {*}$args]
    load $::top
    box values $cx $cy $cx $cy
    getcell $cell child 0 0
}

proc middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

# one generator cell for each set of parameters
proc generate {args} {
    if {![dict exists $::generated $args]} {
        dict set ::generated $args [magic::gencell_makecell {*}$args]
    }
    return [dict get $::generated $args]
}

# transistor placed by its diffusion bottom edge
# The generator centres the diffusion 0.095 um away from the cell origin, on the side
# opposite its gate contact row.
proc device {type w l nf gate cx bottom {viagate 100} {diffcov 100}} {
    set upper [expr {$gate eq "top"}]
    set cell [generate sg13g2::sg13_lv_$type w $w l $l nf $nf m 1 diffcov $diffcov \
        guard 0 topc $upper botc [expr {!$upper}] conn_gates 1 \
        viasrc 0 viadrn 0 viagate $viagate doports 0]
    set shift [expr {$upper ? 0.095 : -0.095}]
    load $::top
    box values $cx [expr {$bottom + $w / 2.0 + $shift}] $cx [expr {$bottom + $w / 2.0 + $shift}]
    getcell $cell child 0 0

    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set top_edge [expr {$bottom + $w}]
    if {$upper} {
        set row [list [expr {$top_edge + 0.075}] [expr {$top_edge + 0.365}]]
    } else {
        set row [list [expr {$bottom - 0.365}] [expr {$bottom - 0.075}]]
    }
    if {$viagate} {
        rect metal2 [lindex $strips 0] [lindex $row 0] [lindex $strips end] [lindex $row 1]
    }
    set parity [expr {$cx > 0.001 && $nf % 2 ? 1 : 0}]

    # the via1 of each gate contact, as an interval along x
    set vias {}
    foreach first [lrange $strips 0 end-1] second [lrange $strips 1 end] {
        set middle [expr {($first + $second) / 2.0}]
        lappend vias [list [expr {$middle - ($l - 0.22) / 2.0}] [expr {$middle + ($l - 0.22) / 2.0}]]
    }
    return [dict create strips $strips bottom $bottom top $top_edge row $row gate $gate cx $cx \
        parity $parity gate_vias $vias]
}

# units of one size left to right, centred on the axis
# Each item is {name nf gate}; the result holds each unit's device with its name.
proc place {type w l items bottom {spacing ""} {diffcov 100}} {
    if {$spacing eq ""} {set spacing $::gap}
    set pitch [expr {$l + 0.38}]

    # {space W} leaves W between the end strips of its neighbours
    set widths {}
    foreach item $items {
        if {[lindex $item 0] eq "space"} {
            lappend widths [expr {[lindex $item 1] - 2 * $spacing}]
        } else {
            lappend widths [expr {[lindex $item 1] * $pitch}]
        }
    }
    set span [expr {[tcl::mathop::+ {*}$widths] + ([llength $items] - 1) * $spacing}]
    set left [expr {-$span / 2.0}]
    set placed {}
    foreach item $items width $widths {
        lassign $item name nf gate
        if {$name ne "space"} {
            set cx [expr {$left + $width / 2.0}]
            set unit [device $type $w $l $nf $gate $cx $bottom [expr {$name eq "dummy" ? 0 : 100}] $diffcov]
            dict set unit name $name
            lappend placed $unit
        }
        set left [expr {$left + $width + $spacing}]
    }
    return $placed
}

proc named {placed name} {
    set chosen {}
    foreach unit $placed {
        if {[dict get $unit name] eq $name} {lappend chosen $unit}
    }
    return $chosen
}

# source or drain strips of some units
proc strips {placed terminal} {
    set chosen {}
    foreach unit $placed {
        set parity [dict get $unit parity]
        if {$terminal eq "drain"} {set parity [expr {1 - $parity}]}
        set all [dict get $unit strips]
        for {set k $parity} {$k < [llength $all]} {incr k 2} {
            lappend chosen [lindex $all $k]
        }
    }
    return [lsort -real $chosen]
}

# via1 intervals of some strips, or of the gate contacts of some units
proc strip_vias {xs} {
    set vias {}
    foreach x $xs {lappend vias [list [expr {$x - 0.1}] [expr {$x + 0.1}]]}
    return $vias
}

proc gate_vias {placed} {
    set vias {}
    foreach unit $placed {lappend vias {*}[dict get $unit gate_vias]}
    return $vias
}

# via2 from a Metal2 strap at height y to the riser at x, moved along the strap clear of the
# via1 intervals on it, with a Metal3 jog back to the riser
proc land {x y vias} {
    for {set step 0} {$step < 200} {incr step} {
        set at [expr {$x + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        set clear 1
        foreach interval $vias {
            lassign $interval low high
            if {$at > $low - 0.2 && $at < $high + 0.2} {set clear 0; break}
        }
        if {$clear} {
            via via2 $at $y
            if {abs($at - $x) > 0.001} {
                horizontal metal3 $y [expr {min($at, $x) - 0.2}] [expr {max($at, $x) + 0.2}] 0.2
            }
            return $at
        }
    }
    error "no room for a via2 near ($x, $y)"
}

# Metal2 strap over the given strips, a via1 on each
proc strap {xs y1 y2 {x1 ""} {x2 ""}} {
    if {$x1 eq ""} {set x1 [expr {[lindex $xs 0] - 0.13}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $xs end] + 0.13}]}
    rect metal2 $x1 $y1 $x2 $y2
    foreach x $xs {
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

# Metal2 along the gate rows of some units
proc gate_line {placed {x1 ""} {x2 ""}} {
    set first [lindex $placed 0]
    set last [lindex $placed end]
    if {$x1 eq ""} {set x1 [lindex [dict get $first strips] 0]}
    if {$x2 eq ""} {set x2 [lindex [dict get $last strips] end]}
    lassign [dict get $first row] y1 y2
    rect metal2 $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

# Metal1 from each strip to a tap edge, on the side away from the gate row, as far as the
# middle of the diffusion, where the strip's contacts are whatever their coverage
proc to_tap {xs unit edge} {
    set y [expr {([dict get $unit bottom] + [dict get $unit top]) / 2.0}]
    foreach x $xs {
        vertical metal1 $x $edge $y 0.13
    }
}

# dummy: strips, gate row and the tap under one Metal1 plate
proc tie_dummy {unit edge} {
    set strips [dict get $unit strips]
    set ys [concat [dict get $unit row] [dict get $unit bottom] [dict get $unit top] $edge]
    rect metal1 [expr {[lindex $strips 0] - 0.13}] [tcl::mathfunc::min {*}$ys] \
        [expr {[lindex $strips end] + 0.13}] [tcl::mathfunc::max {*}$ys]
}

# substrate or well tap strip; y1 y2 bound its contacts
proc tap {diffusion contact x1 x2 y1 y2} {
    rect $diffusion $x1 [expr {$y1 - 0.07}] $x2 [expr {$y2 + 0.07}]
    rect $contact [expr {$x1 + 0.07}] $y1 [expr {$x2 - 0.07}] $y2
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 - 0.05}] [expr {$x2 - 0.02}] [expr {$y2 + 0.05}]
}

proc label_port {ports name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

proc label_net {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# ---------------------------------------------------------------------------------------
# input sinks: ms_p and ms_n interdigitated about their diode md, mr above in its nwell

proc draw_sinks {} {
    set ports {in_p in_n ib vdd vss}
    set bottom 1.5

    # sinks row: five units of five fingers a side, md in the middle
    set sink {{dummy 1 top} {p 5 top} {n 5 top} {p 5 top} {n 5 top} {p 5 top} {md 6 top}
        {n 5 top} {p 5 top} {n 5 top} {p 5 top} {n 5 top} {dummy 1 top}}
    set row [place nmos 8 4 $sink $bottom]
    set active [concat [named $row p] [named $row n] [named $row md]]
    set left [expr {[lindex [dict get [lindex $row 0] strips] 0] - 1.0}]
    set right [expr {[lindex [dict get [lindex $row end] strips] end] + 1.0}]

    # substrate tap under the row, sources and dummies down to it
    tap psd psc $left $right 0.5 0.8
    to_tap [strips $active source] [lindex $active 0] 0.8
    foreach unit [named $row dummy] {tie_dummy $unit 0.8}

    # drains: in_p, in_n, then md's own drains up into the gate line
    set in_p [strips [named $row p] drain]
    set in_n [strips [named $row n] drain]
    strap $in_p 2.6 3.2
    strap $in_n 4.0 4.6
    strap [strips [named $row md] drain] 6.6 7.2
    set sref [gate_line [lrange $row 1 end-1]]
    rect metal2 -0.3 6.6 0.3 [lindex $sref 1]

    # reference leg mr in its nwell, sources up to the well tap
    set mr [device pmos 20 0.5 4 bottom 0.0 12.5]
    # well ties on three sides keep every part of mr within 20 um of one
    rect nwell -6.0 11.4 6.0 34.3
    tap nsd nsc -5.0 5.0 33.2 33.5
    foreach x {-4.5 4.5} {
        rect nsd [expr {$x - 0.22}] 12.0 [expr {$x + 0.22}] 33.57
        rect nsc [expr {$x - 0.15}] 12.07 [expr {$x + 0.15}] 33.5
        rect metal1 [expr {$x - 0.2}] 12.02 [expr {$x + 0.2}] 33.55
    }
    to_tap [strips [list $mr] source] $mr 33.2
    strap [strips [list $mr] drain] 22.0 22.6
    via via2 0.0 22.3
    riser metal3 0.0 22.3 [middle $sref]
    via via2 0.0 [middle $sref]
    set ib [dict get $mr row]
    rect metal2 -10.0 [lindex $ib 0] [lindex [dict get $mr strips] end] [lindex $ib 1]

    label_net sref metal3 0.0 16.0
    label_port $ports in_p metal2 [expr {[lindex $in_p 0] - 0.13}] 2.6 [expr {[lindex $in_p 0] + 0.13}] 3.2
    label_port $ports in_n metal2 [expr {[lindex $in_n end] - 0.13}] 4.0 [expr {[lindex $in_n end] + 0.13}] 4.6
    label_port $ports ib metal2 -10.0 [lindex $ib 0] -9.6 [lindex $ib 1]
    label_port $ports vdd metal1 -4.9 33.15 -4.5 33.55
    label_port $ports vss metal1 [expr {$left + 0.1}] 0.45 [expr {$left + 0.5}] 0.85
}


# ---------------------------------------------------------------------------------------
# CMFB: Miller capacitors at the bottom, the sense resistors above them, then m12 and m13,
# m10 and m11 in their own nwell on ctail, and m9

proc draw_cmfb {} {
    set ports {out_p out_n vcm pull ib vdd vss}

    # Miller capacitors, pull on the joined top plates
    foreach cx {-18.0 18.0} {
        passive $cx 13.5 sg13g2::cap_cmim w 25 l 25 m 1 nx 1 ny 1 doports 0
    }
    rect metal6 -6.0 12.5 6.0 14.5
    set pull_x 2.16
    rect metal5 [expr {$pull_x - 1.0}] 10.0 [expr {$pull_x + 1.0}] 15.0
    via via5 $pull_x 13.5
    ladder $pull_x 12.0 3 4 -0.8

    # sense resistors side by side, one orientation, with a plain poly strip each side
    foreach cx {-1.0 1.0} {
        passive $cx 48.0 sg13g2::rppd w 1 l 38 m 1 nx 1 guard 0 bar 0 doports 0
    }
    foreach cx {-3.0 3.0} {
        rect poly [expr {$cx - 0.5}] 29.0 [expr {$cx + 0.5}] 67.0
    }
    set head_low {28.63 28.87}
    set head_high {67.13 67.37}

    # out_p and out_n: bottom heads out to the bottom plates
    foreach side {-1 1} {
        set x [expr {6.5 * $side}]
        rect metal2 [expr {min($side * 1.0, $x) - 0.43}] [lindex $head_low 0] [expr {max($side * 1.0, $x) + 0.43}] [lindex $head_low 1]
        ladder $x [middle $head_low] 2 4 -0.6
        rect metal5 [expr {$x - 0.5}] 26.0 [expr {$x + 0.5}] [expr {[middle $head_low] - 0.7}]
    }

    # cms: top heads joined, out to x = -7.5
    rect metal2 -7.7 [lindex $head_high 0] 1.43 [lindex $head_high 1]

    # m12 and m13 on the substrate tap, gates joined on c1
    tap psd psc -9.0 9.0 70.0 70.3
    set m12 [device nmos 10 0.5 1 top -2.16 71.5]
    set m13 [device nmos 10 0.5 1 top 2.16 71.5]
    to_tap [strips [list $m12 $m13] source] $m12 70.3
    set c1 [gate_line [list $m12 $m13]]
    strap [strips [list $m12] drain] 76.0 76.6
    rect metal2 -1.85 76.0 -1.59 [lindex $c1 1]
    strap [strips [list $m13] drain] 76.0 76.6 1.59 [expr {$pull_x + 0.25}]

    # m10 and m11 side by side, one orientation, dummies at the ends; nwell on ctail
    set pair [place pmos 10 0.5 {{dummy 2 bottom} {m10 4 bottom} {m11 4 bottom} {dummy 2 bottom}} 85.0]
    set m10 [named $pair m10]
    set m11 [named $pair m11]
    rect nwell -9.0 83.5 9.0 96.9
    tap nsd nsc -8.5 8.5 96.0 96.3
    foreach x {-8.0 8.0} {
        rect nsd [expr {$x - 0.22}] 84.5 [expr {$x + 0.22}] 96.37
        rect nsc [expr {$x - 0.15}] 84.57 [expr {$x + 0.15}] 96.3
        rect metal1 [expr {$x - 0.2}] 84.52 [expr {$x + 0.2}] 96.35
    }
    set active [concat $m10 $m11]
    to_tap [strips $active source] [lindex $active 0] 96.0
    foreach unit [named $pair dummy] {tie_dummy $unit 96.0}
    strap [strips $m10 drain] 88.0 88.6
    strap [strips $m11 drain] 88.0 88.6
    strap [strips $active source] 91.5 92.1
    set cms [dict get [lindex $m10 0] row]
    rect metal2 -7.7 [lindex $cms 0] [lindex [dict get [lindex $m10 0] strips] end] [lindex $cms 1]
    set vcm [dict get [lindex $m11 0] row]
    rect metal2 [lindex [dict get [lindex $m11 0] strips] 0] [lindex $vcm 0] 7.7 [lindex $vcm 1]

    # m9 in the vdd nwell, drains on ctail
    set m9 [device pmos 20 0.5 8 bottom 0.0 100.8]
    rect nwell -6.5 99.4 6.5 122.4
    tap nsd nsc -6.0 6.0 121.5 121.8
    foreach x {-5.5 5.5} {
        rect nsd [expr {$x - 0.22}] 100.3 [expr {$x + 0.22}] 121.87
        rect nsc [expr {$x - 0.15}] 100.37 [expr {$x + 0.15}] 121.8
        rect metal1 [expr {$x - 0.2}] 100.32 [expr {$x + 0.2}] 121.85
    }
    to_tap [strips [list $m9] source] $m9 121.5
    strap [strips [list $m9] drain] 110.0 110.6
    set ib [dict get $m9 row]
    rect metal2 -10.0 [lindex $ib 0] [lindex [dict get $m9 strips] end] [lindex $ib 1]

    # risers: ctail, c1, pull, cms and vcm
    riser metal3 0.0 91.8 110.3
    via via2 0.0 91.8
    via via2 0.0 110.3
    riser metal3 -2.16 [middle $c1] 88.3
    via via2 -2.16 [middle $c1]
    via via2 -2.16 88.3
    riser metal3 $pull_x 12.0 88.3
    via via2 $pull_x 76.3
    via via2 $pull_x 88.3
    foreach x {-7.5 7.5} y [list [middle $cms] [middle $vcm]] {
        riser metal3 $x [middle $head_high] $y
        via via2 $x $y
    }
    via via2 -7.5 [middle $head_high]

    foreach {name x y} {c1 -2.16 86.0 ctail 0.0 98.0 cms -7.5 75.0} {
        label_net $name metal3 $x $y
    }
    label_port $ports out_p metal3 -6.7 28.3 -6.3 28.6
    label_port $ports out_n metal3 6.3 28.3 6.7 28.6
    label_port $ports vcm metal3 7.3 68.0 7.7 68.4
    label_port $ports pull metal3 [expr {$pull_x - 0.2}] 40.0 [expr {$pull_x + 0.2}] 40.4
    label_port $ports ib metal2 -10.0 [lindex $ib 0] -9.6 [lindex $ib 1]
    label_port $ports vdd metal1 -5.9 121.45 -5.5 121.85
    label_port $ports vss metal1 -8.9 69.95 -8.5 70.35
}

# ---------------------------------------------------------------------------------------
# amplifier, bottom to top: the two Miller branches, RZ, m7 in the vdd nwell, m6 and m8 with
# RA in the middle, the loads, the input pair in its nwell on tail, m5 and mb

# alternating units of a and b, count in all, starting with first
proc alternate {first count nf gates} {
    set other [expr {$first eq "a" ? "b" : "a"}]
    set items {}
    for {set k 0} {$k < $count} {incr k} {
        set name [expr {$k % 2 ? $other : $first}]
        lappend items [list $name $nf [dict get $gates $name]]
    }
    return $items
}

# Miller capacitor branch: eight plates of 28.25 x 27.5 um, two rows of four outward from the axis
# The bottom plates share one Metal5 plate and the top plates are joined on TopMetal1.
proc miller_branch {side} {
    set rows {9.75 39.75}
    set columns {}
    for {set k 0} {$k < 4} {incr k} {
        lappend columns [expr {$side * (18.725 + 30.5 * $k)}]
    }
    foreach cy $rows {
        foreach cx $columns {
            passive $cx $cy sg13g2::cap_cmim w 28.25 l 27.5 m 1 nx 1 ny 1 doports 0
        }
    }
    rect metal5 [expr {min($side * 4.0, $side * 124.95)}] -4.6 [expr {max($side * 4.0, $side * 124.95)}] 54.1
    foreach cy $rows {
        foreach first [lrange $columns 0 end-1] second [lrange $columns 1 end] {
            rect metal6 [expr {min($first, $second) + 13.0}] [expr {$cy - 1.0}] [expr {max($first, $second) - 13.0}] [expr {$cy + 1.0}]
        }
    }
    foreach cx $columns {
        rect metal6 [expr {$cx - 1.0}] 21.5 [expr {$cx + 1.0}] 28.0
    }

    # top plate out to an island by the axis, where a ladder meets the RZ riser
    set x [expr {$side * 2.5}]
    rect metal6 [expr {min($side * 5.5, $side * 1.6)}] 39.4 [expr {max($side * 5.5, $side * 1.6)}] 41.6
    ladder $x 42.0 3 5 -0.8

    # bottom plate up to the output riser
    set x [expr {$side * 30.0}]
    rect metal5 [expr {$x - 0.5}] 54.0 [expr {$x + 0.5}] 56.0
    ladder $x 56.1 3 4 -0.6
}

proc draw_amplifier {} {
    set ports {in_p in_n out_p out_n pull ib vdd vss}

    # risers, left of the axis; the right ones mirror them
    set za 2.5
    set d 20.0
    set out 30.0
    set pull 43.0
    set in 45.0
    set tail 60.0
    set vss -105.0
    set vdd -108.0
    set ib 108.0

    foreach side {-1 1} {miller_branch $side}

    # RZ, each from its first-stage riser to its top-plate riser
    foreach side {-1 1} {
        set cx [expr {$side * 22.0}]
        passive $cx 61.75 sg13g2::rppd w 2 l 9.0 m 1 nx 1 guard 0 bar 0 doports 0
        rect metal2 [expr {min($cx, $side * ($za - 0.2))}] 56.8 [expr {max($cx, $side * ($za - 0.2))}] 57.2
        via via2 [expr {$side * $za}] 57.0
        riser metal3 [expr {$side * $za}] 42.0 57.0
        rect metal2 [expr {min($cx + $side * 0.93, $side * ($d - 0.3))}] 66.3 [expr {max($cx + $side * 0.93, $side * ($d - 0.3))}] 66.7
        via via2 [expr {$side * $d}] 66.5
    }

    # m7a and m7b interdigitated in the vdd nwell, ties above and below and at the ends
    set m7 [place pmos 20 0.5 [list {dummy 2 bottom} {*}[alternate a 8 17 {a bottom b bottom}] {dummy 2 bottom}] 71.0 "" 50]
    rect nwell -67.5 68.8 67.5 92.7
    tap nsd nsc -66.0 66.0 69.5 69.8
    tap nsd nsc -66.0 66.0 91.7 92.0
    rect metal1 [expr {$vdd - 0.4}] 91.65 -65.5 92.05
    foreach x {-66.5 66.5} {
        rect nsd [expr {$x - 0.22}] 69.43 [expr {$x + 0.22}] 92.07
        rect nsc [expr {$x - 0.15}] 69.5 [expr {$x + 0.15}] 92.0
        rect metal1 [expr {$x - 0.2}] 69.45 [expr {$x + 0.2}] 92.05
    }
    set seven [concat [named $m7 a] [named $m7 b]]
    to_tap [strips $seven source] [lindex $seven 0] 91.7
    foreach unit [named $m7 dummy] {tie_dummy $unit 91.7}
    set out_p7 [strips [named $m7 a] drain]
    set out_n7 [strips [named $m7 b] drain]
    strap $out_p7 78.0 78.6
    strap $out_n7 82.8 83.4
    set ib7 [gate_line [lrange $m7 1 end-1] "" [expr {$ib + 0.3}]]

    # m6a and m6b interdigitated with RA between the halves, m8a and m8b at the ends
    # m6a's gates are on top (d1) and m6b's below (d2), so the sources go to the other side.
    set half_a [alternate a 17 1 {a top b bottom}]
    set half_b [alternate b 17 1 {a top b bottom}]
    set m6 [place nmos 10 0.75 [list {dummy 1 top} {*}$half_a {space 13.0} {*}$half_b {dummy 1 top}] 96.2 "" 50]
    set edge [lindex [dict get [lindex $m6 end] strips] end]
    set m8a [device nmos 10 0.5 4 top [expr {-$edge - 2.56}] 96.2 100 50]
    set m8b [device nmos 10 0.5 4 top [expr {$edge + 2.56}] 96.2 100 50]
    # the taps' diffusion keeps clear of RA, their Metal1 runs on over it
    foreach {y1 y2} {94.3 94.6 107.8 108.1} {
        foreach {x1 x2} [list [expr {$vss - 0.3}] -3.2 3.2 [expr {-$vss + 0.3}]] {
            tap psd psc $x1 $x2 $y1 $y2
        }
        rect metal1 -3.3 [expr {$y1 - 0.05}] 3.3 [expr {$y2 + 0.05}]
    }
    set a6 [named $m6 a]
    set b6 [named $m6 b]
    to_tap [strips [concat $a6 [list $m8a $m8b]] source] $m8a 94.6
    to_tap [strips $b6 source] [lindex $b6 0] 107.8
    foreach unit [named $m6 dummy] {tie_dummy $unit 94.6}
    set out_p6 [strips [concat [list $m8a] $a6] drain]
    set out_n6 [strips [concat $b6 [list $m8b]] drain]
    strap $out_p6 99.0 99.6
    strap $out_n6 102.5 103.1
    set d1_line [gate_line $a6]
    set d2_line [gate_line $b6]

    # RA pair side by side in one orientation, a plain poly strip each side
    foreach cx {-1.5 1.5} {
        passive $cx 101.2 sg13g2::rppd w 2 l 11.5 m 1 nx 1 guard 0 bar 0 doports 0
    }
    foreach cx {-4.5 4.5} {
        rect poly [expr {$cx - 1.0}] 95.45 [expr {$cx + 1.0}] 106.95
    }
    rect metal2 -2.43 95.0 2.43 95.4
    foreach side {-1 1} {
        rect metal2 [expr {min($side * 2.43, $side * ($d + 0.3))}] 107.0 [expr {max($side * 2.43, $side * ($d + 0.3))}] 107.4
        via via2 [expr {$side * $d}] 107.2
    }

    # pull: both pull-down gates to one Metal4 bar
    rect metal4 [expr {-$pull - 0.5}] 93.3 [expr {$pull + 0.5}] 93.7
    foreach side {-1 1} unit [list $m8a $m8b] {
        set x [land [expr {$side * $pull}] [middle [dict get $unit row]] [dict get $unit gate_vias]]
        riser metal3 [expr {$side * $pull}] 93.5 [middle [dict get $unit row]]
        via via3 [expr {$side * $pull}] 93.5
    }

    # loads: two rows of m3 and m4 interdigitated, gates facing on one lg band, sources out to
    # the substrate taps above and below
    set l1 [place nmos 10 2 [list {dummy 1 top} {*}[alternate a 30 2 {a top b top}] {dummy 1 top}] 109.0 "" 50]
    set l2 [place nmos 10 2 [list {dummy 1 bottom} {*}[alternate a 28 2 {a bottom b bottom}] {dummy 1 bottom}] 120.2 "" 50]
    tap psd psc [expr {$vss - 0.3}] [expr {-$vss + 0.3}] 130.9 131.2
    set loads1 [concat [named $l1 a] [named $l1 b]]
    set loads2 [concat [named $l2 a] [named $l2 b]]
    to_tap [strips $loads1 source] [lindex $loads1 0] 108.1
    to_tap [strips $loads2 source] [lindex $loads2 0] 130.9
    foreach unit [named $l1 dummy] {tie_dummy $unit 108.1}
    foreach unit [named $l2 dummy] {tie_dummy $unit 130.9}
    set d1_loads {}
    set d2_loads {}
    foreach row [list $l1 $l2] ys {{112.0 115.0} {126.3 123.3}} {
        set xs [strips [named $row a] drain]
        strap $xs [lindex $ys 0] [expr {[lindex $ys 0] + 0.6}]
        lappend d1_loads [list [expr {[lindex $ys 0] + 0.3}] $xs]
        set xs [strips [named $row b] drain]
        strap $xs [lindex $ys 1] [expr {[lindex $ys 1] + 0.6}]
        lappend d2_loads [list [expr {[lindex $ys 1] + 0.3}] $xs]
    }
    set first [lindex [dict get [lindex $l1 1] strips] 0]
    set lg {119.075 120.125}
    rect metal2 $first [lindex $lg 0] [expr {-$first}] [lindex $lg 1]
    set lg_vias [concat [gate_vias $loads1] [gate_vias $loads2]]

    # input pair: ABBA above BAAB, ten-finger units with a well tie between every two
    # The pair, the loads, m6, m8 and m7 have contacts on the middle half of each finger only,
    # which halves the coupling of their drain strips to the gates and the source strips.
    set pair_gap 2.0
    set p1 [place pmos 40 1 [list {dummy 2 bottom} {a 10 top} {a 10 top} {a 10 top} {b 10 bottom} {b 10 bottom} \
        {b 10 bottom} {b 10 bottom} {b 10 bottom} {b 10 bottom} {a 10 top} {a 10 top} {a 10 top} {dummy 2 bottom}] 133.0 $pair_gap 50]
    set p2 [place pmos 40 1 [list {dummy 2 bottom} {b 10 bottom} {b 10 bottom} {b 10 bottom} {a 10 top} {a 10 top} \
        {a 10 top} {a 10 top} {a 10 top} {a 10 top} {b 10 bottom} {b 10 bottom} {b 10 bottom} {dummy 2 bottom}] 174.4 $pair_gap 50]
    set outer [expr {[lindex [dict get [lindex $p1 end] strips] end] + $pair_gap / 2.0}]
    rect nwell [expr {-$outer - 1.0}] 132.3 [expr {$outer + 1.0}] 215.6
    set tail_straps {}
    set d1_pair {}
    set d2_pair {}
    foreach row [list $p1 $p2] bottom {133.0 174.4} {
        set ties [list [expr {-$outer}] $outer]
        foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
            lappend ties [expr {([lindex [dict get $left strips] end] + [lindex [dict get $right strips] 0]) / 2.0}]
        }
        foreach x $ties {
            rect nsd [expr {$x - 0.22}] [expr {$bottom + 0.23}] [expr {$x + 0.22}] [expr {$bottom + 39.77}]
            rect nsc [expr {$x - 0.15}] [expr {$bottom + 0.3}] [expr {$x + 0.15}] [expr {$bottom + 39.7}]
            rect metal1 [expr {$x - 0.2}] [expr {$bottom + 0.25}] [expr {$x + 0.2}] [expr {$bottom + 39.75}]
        }
        foreach unit [named $row dummy] {tie_dummy $unit [dict get $unit bottom]}
        set active [concat [named $row a] [named $row b]]
        set sources [lsort -real [concat [strips $active source] [strips [named $row dummy] source] \
            [strips [named $row dummy] drain] $ties]]
        foreach offset {11.0 19.7 28.4} {
            set y [expr {$bottom + $offset}]
            strap $sources $y [expr {$y + 0.6}]
            lappend tail_straps [list [expr {$y + 0.3}] $sources]
        }
        set xs [strips [named $row a] drain]
        foreach offset {15.0} {
            set y [expr {$bottom + $offset}]
            strap $xs $y [expr {$y + 0.6}]
            lappend d1_pair [list [expr {$y + 0.3}] $xs]
        }
        set xs [strips [named $row b] drain]
        foreach offset {24.5} {
            set y [expr {$bottom + $offset}]
            strap $xs $y [expr {$y + 0.6}]
            lappend d2_pair [list [expr {$y + 0.3}] $xs]
        }
    }
    set reach [expr {$in + 2.0}]
    set in_p1 [gate_line [named $p1 a] [expr {-$outer}] $outer]
    set in_n1 [gate_line [named $p1 b] [expr {-$reach}] $reach]
    set in_p2 [gate_line [named $p2 a] [expr {-$reach}] $reach]
    set in_n2 [gate_line [named $p2 b] [expr {-$outer}] $outer]

    # m5 and mb in the vdd nwell, ties above, below and at the ends
    set m5 [device pmos 20 0.5 169 bottom 0.0 219.8]
    set mb [device pmos 20 0.5 4 bottom 80.0 219.8]
    rect nwell -77.0 217.6 84.5 241.5
    tap nsd nsc -76.5 84.0 218.3 218.6
    tap nsd nsc -76.5 84.0 240.5 240.8
    rect metal1 [expr {$vdd - 0.4}] 240.45 -76.0 240.85
    foreach x {-76.0 83.5} {
        rect nsd [expr {$x - 0.22}] 218.23 [expr {$x + 0.22}] 240.87
        rect nsc [expr {$x - 0.15}] 218.3 [expr {$x + 0.15}] 240.8
        rect metal1 [expr {$x - 0.2}] 218.25 [expr {$x + 0.2}] 240.85
    }
    to_tap [strips [list $m5 $mb] source] $m5 240.5
    set tail5 [strips [list $m5] drain]
    foreach y {226.0 233.0} {strap $tail5 $y [expr {$y + 0.6}]}
    strap [strips [list $mb] drain] 229.5 230.1
    set ib5 [gate_line [list $m5 $mb] "" [expr {$ib + 0.3}]]
    rect metal2 79.8 [lindex $ib5 0] 80.2 230.1

    # risers and their landings
    foreach side {-1 1} d_loads [list $d1_loads $d2_loads] d_pair [list $d1_pair $d2_pair] \
        line [list $d1_line $d2_line] out_p [list $out_p7 $out_n7] out_6 [list $out_p6 $out_n6] {
        set x [expr {$side * $d}]
        riser metal3 $x 66.5 [lindex [lindex $d_pair end] 0]
        land $x [middle $line] [gate_vias [expr {$side < 0 ? $a6 : $b6}]]
        foreach strap [concat $d_loads $d_pair] {
            land $x [lindex $strap 0] [strip_vias [lindex $strap 1]]
        }

        set x [expr {$side * $out}]
        riser metal3 $x 56.1 102.8
        land $x [expr {$side < 0 ? 78.3 : 83.1}] [strip_vias $out_p]
        land $x [expr {$side < 0 ? 99.3 : 102.8}] [strip_vias $out_6]

        set x [expr {$side * $tail}]
        riser metal3 $x [lindex [lindex $tail_straps 0] 0] 233.3
        foreach strap $tail_straps {
            land $x [lindex $strap 0] [strip_vias [lindex $strap 1]]
        }
        foreach y {226.3 233.3} {land $x $y [strip_vias $tail5]}
    }
    set x [expr {-$in}]
    riser metal3 $x [middle $in_p1] [middle $in_p2]
    land $x [middle $in_p1] [gate_vias [named $p1 a]]
    land $x [middle $in_p2] [gate_vias [named $p2 a]]
    set x $in
    riser metal3 $x [middle $in_n1] [middle $in_n2]
    land $x [middle $in_n1] [gate_vias [named $p1 b]]
    land $x [middle $in_n2] [gate_vias [named $p2 b]]

    riser metal3 0.0 95.2 [middle $lg]
    via via2 0.0 95.2
    land 0.0 [middle $lg] $lg_vias

    riser metal3 $ib [middle $ib7] [middle $ib5]
    via via2 $ib [middle $ib7]
    via via2 $ib [middle $ib5]

    riser metal3 $vdd 91.85 240.65
    riser metal3 $vss 94.45 131.05
    foreach {x y} [list $vdd 91.85 $vdd 240.65 $vss 94.45 $vss 107.95 $vss 131.05] {
        ladder [expr {$x + 0.6}] $y 1 1
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.85}] [expr {$y + 0.25}]
        via via2 $x $y
    }

    foreach {name x y} [list d1 [expr {-$d}] 150.0 d2 $d 150.0 tail [expr {-$tail}] 216.6 lg 0.0 110.0 \
        za [expr {-$za}] 50.0 zb $za 50.0] {
        label_net $name metal3 $x $y
    }
    label_port $ports in_p metal2 [expr {-$outer}] [lindex $in_p1 0] [expr {-$outer + 0.4}] [lindex $in_p1 1]
    label_port $ports in_n metal2 [expr {$outer - 0.4}] [lindex $in_n2 0] $outer [lindex $in_n2 1]
    label_port $ports out_p metal3 [expr {-$out - 0.2}] 62.0 [expr {-$out + 0.2}] 62.4
    label_port $ports out_n metal3 [expr {$out - 0.2}] 62.0 [expr {$out + 0.2}] 62.4
    label_port $ports pull metal4 -0.2 93.3 0.2 93.7
    label_port $ports ib metal3 [expr {$ib - 0.2}] 150.0 [expr {$ib + 0.2}] 150.4
    label_port $ports vdd metal3 [expr {$vdd - 0.2}] 150.0 [expr {$vdd + 0.2}] 150.4
    label_port $ports vss metal3 [expr {$vss - 0.2}] 110.0 [expr {$vss + 0.2}] 110.4
}

# ---------------------------------------------------------------------------------------

proc check_and_write {name} {
    load $name
    select top cell
    drc on
    drc catchup
    drc check
    puts "$name: [drc list count total] Magic DRC errors"
    foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes]"}
    drc off
    gds write build/gds/$name.gds

    # capacitance extraction of the flattened cell, for simulation
    flatten ${name}_flat
    load ${name}_flat
    extract path build/pex
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -p build/pex -o build/pex/$name.magic.spice
}

# Magic goes on after a script error and exits 0, so any error here stops the build.
if {[catch {

units microns
snap internal
drc off
file mkdir build/gds build/pex

foreach {name draw} {ota_sinks draw_sinks ota_cmfb draw_cmfb ota_amplifier draw_amplifier} {
    set top $name
    load $name -force
    $draw
    check_and_write $name
}

# the three cells side by side, for the layout picture only
load ota_cells -force
foreach {name x y} {ota_amplifier 0 0 ota_cmfb 160 0 ota_sinks 0 -40} {
    box values $x $y $x $y
    getcell $name child 0 0
}
gds write build/gds/ota_cells.gds

} problem]} {
    puts stderr "ota.tcl: $problem"
    exit 1
}
quit -noprompt
