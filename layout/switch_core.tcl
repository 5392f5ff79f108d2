# Gurquad switch core layout

# finger pitch of the generator at l = 0.13 um, and the slice of one phase, set by
# the NAND's pMOS row (xpb beside xpt)
set pitch 0.51
set slice 5.6
set centers {7.0 12.6 18.2 23.8}
set phases {ip qp in qn}
set width 30.8
set ports {rf lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo vss}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc vertical {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# device placed by its diffusion bottom edge
# The generator centres the diffusion 0.095 um away from the cell origin, on the side
# opposite its gate contact row.
proc device {type w nf gate cx bottom {viagate 100}} {
    set top [expr {$gate eq "top"}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 nf $nf m 1 \
        guard 0 topc $top botc [expr {!$top}] conn_gates 1 \
        viasrc 0 viadrn 0 viagate $viagate doports 0]
    set shift [expr {$top ? 0.095 : -0.095}]
    set cy [expr {$bottom + $w / 2.0 + $shift}]
    load switch_core
    box values $cx $cy $cx $cy
    getcell $cell child 0 0
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $::pitch}]
    }
    set top_edge [expr {$bottom + $w}]
    if {$top} {
        set row [list [expr {$top_edge + 0.075}] [expr {$top_edge + 0.365}]]
    } else {
        set row [list [expr {$bottom - 0.365}] [expr {$bottom - 0.075}]]
    }

    # Repeat the gate row's Metal2 here, so that vias landing on it sit on parent metal.
    # Magic's hierarchical check misreads a via that covers only part of a child's shape.
    if {$viagate} {
        rect metal2 [lindex $strips 0] [lindex $row 0] [lindex $strips end] [lindex $row 1]
    }
    return [dict create strips $strips bottom $bottom top $top_edge row $row]
}

# Metal2 strap over every other diffusion strip, parity 0 from the first strip
proc strap {dev parity y1 y2 {x1 ""} {x2 ""}} {
    set strips [dict get $dev strips]
    set chosen {}
    for {set k $parity} {$k < [llength $strips]} {incr k 2} {
        lappend chosen [lindex $strips $k]
    }
    if {$x1 eq ""} {set x1 [expr {[lindex $chosen 0] - 0.13}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $chosen end] + 0.13}]}
    rect metal2 $x1 $y1 $x2 $y2
    foreach x $chosen {
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

proc row_middle {dev} {
    set row [dict get $dev row]
    return [expr {([lindex $row 0] + [lindex $row 1]) / 2.0}]
}

# substrate or well tap strip along the whole core
proc tap {diffusion contact y1 y2} {
    rect $diffusion 0.3 [expr {$y1 - 0.07}] [expr {$::width - 0.3}] [expr {$y2 + 0.07}]
    rect $contact 0.37 $y1 [expr {$::width - 0.37}] $y2
    rect metal1 0.32 [expr {$y1 - 0.05}] [expr {$::width - 0.32}] [expr {$y2 + 0.05}]
}

proc label_port {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $::ports $name] + 1}]
}

# supply tie: a Metal1 tap goes up through a Metal2 pad, a rail straight to the column
# Via1 and via2 sit side by side, since Magic's enclosure check fails on a partial stack.
proc to_column {columns y metal} {
    foreach x $columns {
        if {$metal eq "metal1"} {
            set side [expr {$x < $::width / 2 ? 0.15 : -0.15}]
            rect metal2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
            via via1 [expr {$x + $side}] $y
            via via2 [expr {$x - $side}] $y
        } else {
            via via2 $x $y
        }
    }
}

proc rail {columns y1 y2} {
    rect metal2 0.3 $y1 [expr {$::width - 0.3}] $y2
    to_column $columns [expr {($y1 + $y2) / 2.0}] metal2
}

# Magic goes on after a script error and exits 0, so any error here stops the build.
if {[catch {

units microns
snap internal
drc off
load switch_core -force

# supply columns at both edges: vss outside, vdd_lo inside
set vss_columns [list 0.6 [expr {$width - 0.6}]]
set vdd_columns [list 1.5 [expr {$width - 1.5}]]
foreach x [concat $vss_columns $vdd_columns] {
    vertical metal3 $x 0.4 36.3 0.3
}

# substrate taps below the switches, between switches and drivers, above the NAND nMOS
foreach {y1 y2} {0.6 0.9 10.45 10.75 35.7 36.0} {
    tap psd psc $y1 $y2
    to_column $vss_columns [expr {($y1 + $y2) / 2.0}] metal1
}

# nwell of all pMOS, with its tap
rect nwell 0.0 15.6 $width 26.6
tap nsd nsc 21.2 21.8
to_column $vdd_columns 21.5 metal1

# supply rails over the driver sources
rail $vss_columns 11.9 12.3
rail $vdd_columns 19.6 20.0
rail $vdd_columns 24.15 24.55
rail $vss_columns 34.3 34.7

# LO lines; each NAND input taps one of them from below
set lo_lines {lo_i_p 36.8 lo_q_p 37.6 lo_i_n 38.4 lo_q_n 39.2}
foreach {name y} $lo_lines {
    rect metal4 0.3 [expr {$y - 0.2}] [expr {$width - 0.3}] [expr {$y + 0.2}]
}
set line_y [dict create {*}$lo_lines]

# NAND inputs of each phase: the input that starts the pulse goes to the top nMOS
set inputs {
    ip {lo_i_p lo_q_n}
    qp {lo_q_p lo_i_p}
    in {lo_i_n lo_q_p}
    qn {lo_q_n lo_i_n}
}

# switch row: rf on the outer strips, the TIA input on the inner ones
set rf_straps {2.1 4.8 7.5}
set out_straps {3.45 6.15 8.85}
foreach cx $centers phase $phases {
    set switch [device nmos 8 8 top $cx 1.6]
    dict set slices $phase switch $switch
    foreach y $out_straps {
        strap $switch 1 [expr {$y - 0.3}] [expr {$y + 0.3}]
    }
    foreach y $rf_straps {
        strap $switch 0 [expr {$y - 0.3}] [expr {$y + 0.3}]
    }
}

# rf straps run on through the gaps, where rf columns join them
set rf_left [expr {[lindex $centers 0] - 2.17}]
set rf_right [expr {[lindex $centers end] + 2.17}]
foreach y $rf_straps {
    rect metal2 $rf_left [expr {$y - 0.3}] $rf_right [expr {$y + 0.3}]
}
foreach cx [lrange $centers 0 end-1] {
    set x [expr {$cx + $slice / 2.0}]
    set low [expr {abs($x - $width / 2.0) < 0.01 ? 0.0 : 1.8}]
    vertical metal3 $x $low 7.8
    foreach y $rf_straps {via via2 $x $y}
}

# dummies at the switches' own gap, so the outer switches have the neighbours of the inner
# ones; gate, drain and source on vss, which LVS drops as shorted
foreach cx [list [expr {[lindex $centers 0] - 4.07}] [expr {[lindex $centers end] + 4.07}]] {
    device nmos 8 2 top $cx 1.6 0
    rect metal1 [expr {$cx - 0.64}] 9.3 [expr {$cx + 0.64}] 9.925
    rect metal1 [expr {$cx - 0.64}] 0.55 [expr {$cx + 0.64}] 1.9
}

foreach cx $centers phase $phases {
    set switch [dict get $slices $phase switch]

    # inverter: nMOS below the nwell, pMOS inside it, gate rows facing
    set xn [device nmos 3.5 4 top $cx 11.5]
    strap $xn 0 11.9 12.3 0.3 [expr {$width - 0.3}]
    strap $xn 1 13.7 14.1
    set xp [device pmos 4.5 8 bottom $cx 16.2]
    strap $xp 1 16.8 17.2
    strap $xp 0 19.6 20.0 0.3 [expr {$width - 0.3}]
    rect metal2 [expr {$cx - 1.3}] [lindex [dict get $xn row] 0] [expr {$cx + 1.3}] [lindex [dict get $xp row] 1]

    # NAND pMOS: top input on the small xpt, bottom input on xpb
    set xpt [device pmos 2 1 top [expr {$cx - 2.05}] 23.97]
    set xpb [device pmos 3.67 6 top [expr {$cx + 0.6}] 22.3]
    strap $xpt 0 24.15 24.55
    strap $xpb 0 24.15 24.55 0.3 [expr {$width - 0.3}]
    strap $xpb 1 25.2 25.6 [expr {$cx - 1.925}]
    strap $xpt 1 25.2 25.6

    # NAND nMOS stack: xnt at the output, xnb at vss
    set xnt [device nmos 3.5 4 bottom [expr {$cx - 1.0}] 27.2]
    strap $xnt 1 27.6 28.0
    strap $xnt 0 29.9 30.3
    set xnb [device nmos 3.5 8 bottom $cx 31.6]
    strap $xnb 1 32.0 32.4
    strap $xnb 0 34.3 34.7 0.3 [expr {$width - 0.3}]

    # switch output column
    set x [expr {$cx - 1.02}]
    vertical metal3 $x 0.0 9.15 0.2
    foreach y $out_straps {via via2 $x $y}

    # gate route: inverter output down to the switch gate row
    set x [expr {$cx + 0.25}]
    vertical metal3 $x [lindex [dict get $switch row] 0] 17.2
    via via2 $x [row_middle $switch]
    via via2 $x 13.9
    via via2 $x 17.0

    # NAND output up from the inverter gates
    set x [expr {$cx - 1.0}]
    vertical metal3 $x 15.075 28.0
    via via2 $x 15.6
    via via2 $x 25.4
    via via2 $x 27.8

    # stack middle node
    set x [expr {$cx - 0.2}]
    vertical metal3 $x 29.9 32.4
    via via2 $x 30.1
    via via2 $x 32.2

    # LO inputs
    lassign [dict get $inputs $phase] top_line bottom_line
    set x [expr {$cx - 2.05}]
    vertical metal3 $x [lindex [dict get $xpt row] 0] 39.45
    rect metal2 [expr {$x - 0.2}] [lindex [dict get $xnt row] 0] [expr {$cx - 2.02}] [lindex [dict get $xnt row] 1]
    via via2 $x [row_middle $xpt]
    via via2 $x [row_middle $xnt]
    via via3 $x [dict get $line_y $top_line]
    set x [expr {$cx + 1.5}]
    vertical metal3 $x [lindex [dict get $xpb row] 0] 39.45
    via via2 $x [row_middle $xpb]
    via via2 $x [row_middle $xnb]
    via via3 $x [dict get $line_y $bottom_line]

    # internal nets, named for the extraction and for probes
    foreach {name x y} [list g_$phase [expr {$cx + 0.25}] 10.35 nand_$phase [expr {$cx - 1.0}] 21.5 mid_$phase [expr {$cx - 0.2}] 31.0] {
        box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $name c metal3
    }
}

# ports
label_port rf metal3 [expr {$width / 2.0 - 0.15}] 0.0 [expr {$width / 2.0 + 0.15}] 0.3
foreach {name y} $lo_lines {
    label_port $name metal4 0.3 [expr {$y - 0.2}] 0.7 [expr {$y + 0.2}]
}
foreach cx $centers phase $phases {
    label_port x_$phase metal3 [expr {$cx - 1.22}] 0.0 [expr {$cx - 0.82}] 0.3
}
label_port vdd_lo metal3 1.2 0.5 1.8 1.0
label_port vss metal3 0.3 0.5 0.9 1.0

# Magic's own rules, for the log; the kit's KLayout deck is the check
select top cell
drc on
drc catchup
drc check
puts "switch_core: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] {puts "  $why: [llength $boxes]"}

file mkdir build/gds
gds write build/gds/switch_core.gds

# capacitance extraction of the flattened core, for simulation
file mkdir build/pex
flatten switch_core_flat
load switch_core_flat
extract path build/pex
extract no resistance
extract all
feedback save build/pex/extract.feedback
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p build/pex -o build/pex/switch_core.magic.spice

} problem]} {
    puts stderr "switch_core.tcl: $problem"
    exit 1
}
quit -noprompt
