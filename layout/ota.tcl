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
proc device {type w l nf gate cx bottom {viagate 100}} {
    set top [expr {$gate eq "top"}]
    set cell [generate sg13g2::sg13_lv_$type w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {!$top}] conn_gates 1 \
        viasrc 0 viadrn 0 viagate $viagate doports 0]
    set shift [expr {$top ? 0.095 : -0.095}]
    load $::top
    box values $cx [expr {$bottom + $w / 2.0 + $shift}] $cx [expr {$bottom + $w / 2.0 + $shift}]
    getcell $cell child 0 0

    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set top_edge [expr {$bottom + $w}]
    if {$top} {
        set row [list [expr {$top_edge + 0.075}] [expr {$top_edge + 0.365}]]
    } else {
        set row [list [expr {$bottom - 0.365}] [expr {$bottom - 0.075}]]
    }
    if {$viagate} {
        rect metal2 [lindex $strips 0] [lindex $row 0] [lindex $strips end] [lindex $row 1]
    }
    set parity [expr {$cx > 0.001 && $nf % 2 ? 1 : 0}]
    return [dict create strips $strips bottom $bottom top $top_edge row $row gate $gate cx $cx parity $parity]
}

# units of one size left to right, centred on the axis
# Each item is {name nf gate}; the result holds each unit's device with its name.
proc place {type w l items bottom {viagate 100}} {
    set pitch [expr {$l + 0.38}]
    set span [expr {-$::gap}]
    foreach item $items {
        set span [expr {$span + [lindex $item 1] * $pitch + $::gap}]
    }
    set left [expr {-$span / 2.0}]
    set placed {}
    foreach item $items {
        lassign $item name nf gate
        set cx [expr {$left + $nf * $pitch / 2.0}]
        set unit [device $type $w $l $nf $gate $cx $bottom [expr {$name eq "dummy" ? 0 : $viagate}]]
        dict set unit name $name
        lappend placed $unit
        set left [expr {$left + $nf * $pitch + $::gap}]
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

# Metal1 from each strip to a tap edge, on the side away from the gate row
proc to_tap {xs unit edge} {
    if {$edge < [dict get $unit bottom]} {
        set y [expr {[dict get $unit bottom] + 0.5}]
    } else {
        set y [expr {[dict get $unit top] - 0.5}]
    }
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
    dict set m13 parity 1
    to_tap [strips [list $m12 $m13] source] $m12 70.3
    set c1 [gate_line [list $m12 $m13]]
    strap [strips [list $m12] drain] 76.0 76.6
    rect metal2 -1.85 76.0 -1.59 [lindex $c1 1]
    strap [strips [list $m13] drain] 76.0 76.6 1.59 [expr {$pull_x + 0.25}]

    # m10 and m11 side by side, one orientation, dummies at the ends; nwell on ctail
    set pair [place pmos 10 0.5 {{dummy 2 bottom} {m10 4 bottom} {m11 4 bottom} {dummy 2 bottom}} 85.0]
    set m10 [named $pair m10]
    set m11 [named $pair m11]
    foreach unit [list {*}$m10 {*}$m11] {dict set unit parity 0}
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

foreach {name draw} {ota_sinks draw_sinks ota_cmfb draw_cmfb} {
    set top $name
    load $name -force
    $draw
    check_and_write $name
}

} problem]} {
    puts stderr "ota.tcl: $problem"
    exit 1
}
quit -noprompt
