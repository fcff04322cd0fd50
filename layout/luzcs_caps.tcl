# LUZCS integrating capacitors C1 and C2, one common-centroid MIM array, with
# the switches of the 1 MHz mode, their holds and their timer in a strip on its
# west side

# Units, w across and l up, one for each part, as the schematic sizes them.
# The dummy rows take a shorter plate, which keeps the array inside the
# macro's frame.
set c1_fixed {w 23.9 l 24.16}
set c1_switched {w 23.9 l 26.24}
set c2_fixed {w 21.5 l 21.5}
set c2_switched {w 23.9 l 25.12}
set edge {w 23.9 l 18.52}

# Rows keep the pitch that the top cell's straps meet, even where the units
# are shorter
set row_floor {fixed 26.74 switched 26.44}

# Unit geometry as the generator draws it, relative to its origin: the plate
# sits 0.73 um west of the origin at any size, its bottom-plate contact east.
# Columns are set by the widest unit.
set width [dict get $c1_fixed w]
set half [expr {$width / 2.0}]
set plate_x -0.73
set plate_right [expr {$plate_x + $half - 0.175}]
set contact_left [expr {$plate_x + $half + 1.205}]
set unit_half_x [expr {$half + 0.93}]

# the generator's own spacing, 1.2 um between bottom plates
set gap 1.2
set pitch_x [expr {2 * $unit_half_x + $gap}]

# C1 in four columns, C2 in two, inside a ring of dummies. Whole columns
# share one top-plate net, so that each strap sees only its own plates, and
# the ABAABA order puts both centroids on the array's centre. Rows 1 and 4
# hold the fixed parts, rows 2 and 3 the switched parts, whose bottom plates
# are islands joined underneath on metal2.
set columns {D C1 C2 C1 C1 C2 C1 D}
set rows 6
set switched_rows {2 3}

# top-plate straps and buses on metal5, clear of the substrate
set strap_width 3.2
set via_width 2.4
set via_height 1.18
set bus_width 4.0
set bus_gap 2.0

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

# Via stack from metal1 up to the named metal
proc stack {x y top} {
    foreach {kind metal} {via1 m2 via2 m3 via3 m4 via4 m5} {
        via $kind $x $y
        if {$metal eq $top} {
            return
        }
    }
}

proc label_port {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

proc label_net {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc column_x {column} {
    global pitch_x columns
    return [expr {($column - ([llength $columns] - 1) / 2.0) * $pitch_x}]
}

# Part of each unit place; dummies have none
proc part {column row} {
    global columns rows switched_rows
    set net [lindex $columns $column]
    if {$net eq "D" || $row == 0 || $row == $rows - 1} {
        return ""
    }
    return [expr {$row in $switched_rows ? "${net}_switched" : "${net}_fixed"}]
}

# A row is as tall as its tallest part or its floor
proc row_length {row} {
    global rows switched_rows edge c1_fixed c1_switched c2_fixed c2_switched row_floor
    if {$row == 0 || $row == $rows - 1} {
        return [dict get $edge l]
    }
    if {$row in $switched_rows} {
        return [expr {max([dict get $c1_switched l], [dict get $c2_switched l], [dict get $row_floor switched])}]
    }
    return [expr {max([dict get $c1_fixed l], [dict get $c2_fixed l], [dict get $row_floor fixed])}]
}

proc unit_half_y {row} {
    return [expr {[row_length $row] / 2.0 + 0.2}]
}

# Row centres, the array's centre in the gap between rows 2 and 3
proc row_y {row} {
    global rows gap
    set y [expr {-$gap / 2.0}]
    for {set r [expr {$rows / 2 - 1}]} {$r >= 0} {incr r -1} {
        set y [expr {$y - 2 * [unit_half_y $r]}]
        if {$r == $row} {
            return [expr {$y + [unit_half_y $r]}]
        }
        set y [expr {$y - $gap}]
    }
    set y [expr {$gap / 2.0}]
    for {set r [expr {$rows / 2}]} {$r < $rows} {incr r} {
        if {$r == $row} {
            return [expr {$y + [unit_half_y $r]}]
        }
        set y [expr {$y + 2 * [unit_half_y $r] + $gap}]
    }
    error "no row $row"
}

# Transistors from the kit's generator, gate contact on top, one cell a size.
# A device is placed by its origin, turned by orientation (90 turns it
# clockwise), and its terminals are kept in cell coordinates: the
# diffusion, the source and drain strips from west to east before turning,
# and the gate contact of each finger.
proc corner {orientation x y} {
    switch -- $orientation {
        0 {return [list $x $y]}
        90 {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
    }
    error "no orientation $orientation"
}

proc turned {orientation px py x0 y0 x1 y1} {
    lassign [corner $orientation $x0 $y0] ax ay
    lassign [corner $orientation $x1 $y1] bx by
    return [list [expr {$px + min($ax, $bx)}] [expr {$py + min($ay, $by)}] \
        [expr {$px + max($ax, $bx)}] [expr {$py + max($ay, $by)}]]
}

proc mos {name type w l nf orientation px py} {
    global devices
    set cell [string map {. p} "luzcs_caps_${type}_${w}_${l}_$nf"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box values 0 0 0 0
        set draw [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $type]
        sky130::${draw}_draw [dict merge [sky130::${draw}_defaults] \
            [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    }
    load luzcs_caps
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${px}um ${py}um

    set shift [expr {$type eq "p" ? 0.18 : 0.155}]
    set contact_gap [expr {$type eq "p" ? 0.205 : 0.16}]
    set bottom [expr {-$w / 2.0 - $shift}]
    set top [expr {$w / 2.0 - $shift}]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        lappend strips [turned $orientation $px $py [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $top]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
        set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
        lappend gates [turned $orientation $px $py [expr {$x - $reach}] [expr {$top + $contact_gap}] \
            [expr {$x + $reach}] [expr {$top + $contact_gap + 0.23}]]
    }
    set edge [expr {$nf * $pitch / 2.0 + 0.145}]
    dict set devices $name [dict create diff [turned $orientation $px $py -$edge $bottom $edge $top] \
        strips $strips gates $gates]
}

proc terminal {name part {index 0}} {
    global devices
    if {$part eq "diff"} {
        return [dict get $devices $name diff]
    }
    return [lindex [dict get $devices $name $part] $index]
}

# Centre of a terminal
proc centre {name part {index 0}} {
    lassign [terminal $name $part $index] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Metal from a terminal out to a point, at most 1 um wide, so that it stays
# clear of the wide-metal spacing
proc reach {name part index layer x y} {
    lassign [terminal $name $part $index] x0 y0 x1 y1
    if {$x >= $x0 && $x <= $x1} {
        rect $layer $x0 $y $x1 [expr {$y < $y0 ? $y1 : $y0}]
    } else {
        set middle [expr {($y0 + $y1) / 2.0}]
        rect $layer $x [expr {max($y0, $middle - 0.5)}] [expr {$x < $x0 ? $x1 : $x0}] [expr {min($y1, $middle + 0.5)}]
    }
}

# Tap strip of the given kind (psd on the substrate, nsd in an n-well) with
# its local interconnect and metal1
proc tap {kind x0 y0 x1 y1} {
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect li [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
    rect mcon [expr {$x0 + 0.165}] [expr {$y0 + 0.165}] [expr {$x1 - 0.165}] [expr {$y1 - 0.165}]
    rect m1 $x0 $y0 $x1 $y1
}

if {[catch {
    # one cell a unit size
    foreach {cell size} [list luzcs_caps_c1_fixed $c1_fixed luzcs_caps_c1_switched $c1_switched \
            luzcs_caps_c2_fixed $c2_fixed luzcs_caps_c2_switched $c2_switched luzcs_caps_edge $edge] {
        load $cell
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $size]
    }

    load luzcs_caps
    set tabs [dict create]
    for {set column 0} {$column < [llength $columns]} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [column_x $column]
            set y [row_y $row]
            set unit [part $column $row]
            box values ${x}um ${y}um ${x}um ${y}um
            if {$unit eq ""} {
                # dummies of the inner rows take their row's C1 unit
                set cell luzcs_caps_edge
                if {$row != 0 && $row != $rows - 1} {
                    set cell [expr {$row in $switched_rows ? "luzcs_caps_c1_switched" : "luzcs_caps_c1_fixed"}]
                }
                getcell $cell child 0 0
                # dummy top plate tied to its own bottom-plate contact, so LVS drops it
                rect m4 [expr {$x + $plate_right - 1.0}] [expr {$y - 2.0}] \
                    [expr {$x + $contact_left + 0.2}] [expr {$y + 2.0}]
            } else {
                getcell luzcs_caps_[string tolower $unit] child 0 0
                set size [set [string tolower $unit]]
                dict lappend tabs $column [expr {$y + [dict get $size l] / 2.0 - 0.175}]
            }
        }
    }

    # Bottom plates: one metal3 sheet on VSS round a band of islands, rows 2
    # and 3 of the active columns, each island 1.2 um from its neighbours
    set left [expr {[column_x 0] - $unit_half_x}]
    set right [expr {[column_x [expr {[llength $columns] - 1}]] + $unit_half_x}]
    set bottom [expr {[row_y 0] - [unit_half_y 0]}]
    set top [expr {[row_y [expr {$rows - 1}]] + [unit_half_y [expr {$rows - 1}]]}]
    rect m3 $left $bottom $right $top
    set band_left [expr {[column_x 1] - $unit_half_x}]
    set band_right [expr {[column_x 6] + $unit_half_x}]
    set band_bottom [expr {[row_y 2] - [unit_half_y 2]}]
    set band_top [expr {[row_y 3] + [unit_half_y 3]}]
    box values [expr {$band_left - $gap}]um [expr {$band_bottom - $gap}]um \
        [expr {$band_right + $gap}]um [expr {$band_top + $gap}]um
    erase m3
    set islands {B1 {1} B2 {2} B1 {3 4} B2 {5} B1 {6}}
    foreach {net group} $islands {
        set x0 [expr {[column_x [lindex $group 0]] - $unit_half_x}]
        set x1 [expr {[column_x [lindex $group end]] + $unit_half_x}]
        rect m3 $x0 $band_bottom $x1 $band_top
    }

    # Islands joined on metal2 under the band: via2s in the gap between rows 2
    # and 3, clear of the plates, B2's line below the gap and B1's above it.
    # Both lines run west to the strip.
    set line {B1 {1.2 3.0} B2 {-3.0 -1.2}}
    set stub {B1 {-0.225 3.0} B2 {-3.0 0.225}}
    set line_east {}
    foreach {net group} $islands {
        set x0 [expr {[column_x [lindex $group 0]] - $half + 1.0}]
        set x1 [expr {[column_x [lindex $group end]] + $half - 3.0}]
        for {set x $x0} {$x <= $x1} {set x [expr {$x + 1.0}]} {
            via via2 $x 0
        }
        lassign [dict get $stub $net] y0 y1
        rect m2 [expr {$x0 - 0.2}] $y0 [expr {$x1 + 0.2}] $y1
        dict set line_east $net [expr {$x1 + 0.2}]
    }

    # The strip

    # Substrate tie between the strip and the array, the strip's VSS rail,
    # stacked up to the sheet clear of the island lines
    set tie_left -108.4
    set tie_right -107.8
    set strip_bottom -88.3
    set strip_top 84.0
    tap psd $tie_left $strip_bottom $tie_right $strip_top
    foreach {y0 y1} [list [expr {$bottom + 1.0}] -4.0 4.0 [expr {$top - 1.0}]] {
        rect via1 [expr {$tie_left + 0.17}] $y0 [expr {$tie_right - 0.17}] $y1
        rect m2 $tie_left [expr {$y0 - 0.1}] $tie_right [expr {$y1 + 0.1}]
        rect via2 [expr {$tie_left + 0.16}] $y0 [expr {$tie_right - 0.16}] $y1
    }
    rect m3 $tie_left $bottom $left $top

    # Devices on the DAC's gate line in two columns beside the IREF trunk
    # (metal2), gates towards it: the west column turned so its sources and
    # drains leave west, the east column so they leave east.
    set west_x -115.255
    set east_x -113.715
    set trunk_west -115.05
    set trunk_east -113.92
    mos MH1A n 0.5 20 1 90 $west_x -15.79
    mos MH2A n 0.5 20 1 270 $east_x -15.79

    # BP's port, where the top cell's route from the pole arrives
    set bp_y -46.815

    # detector and timer mirror well below C2's hold, gate contacts in line
    # with the holds'
    set y [expr {[lindex [terminal MH2A diff] 1] - 20.59 - 2.435}]
    mos MDN n 4 2 2 270 [expr {$east_x + 1.75}] $y
    set y [expr {[lindex [terminal MDN diff] 1] - 0.3 - 8.29}]
    mos MTN n 0.5 16 1 270 $east_x $y

    # switch of the input pole's part, gate down
    mos MSP n 4 0.15 1 180 -117.0 -50.0

    # C2's and C1's switches on one column above the island lines
    set switch_x -112.0
    mos MS2 n 4 0.15 1 0 $switch_x 5.555
    mos MS1 n 8 0.15 1 0 $switch_x 12.755

    # Timer capacitor, gate west, and the detector's long PMOS side by side
    # beside it, gates east
    set timer_y 29.735
    mos MC n 5 12 2 270 -111.465 $timer_y
    mos MDPB p 0.5 20 1 90 -117.3 $timer_y
    mos MDPA p 0.5 20 1 90 -115.9 $timer_y

    # NAND and timer mirror: PMOS west, NMOS east, gate contacts on top and
    # sources and drains leaving below
    set pmos_x -116.4
    set nmos_x -113.0
    mos MPA p 0.42 0.15 1 0 $pmos_x 81.5
    mos MNA n 0.42 0.15 1 0 $nmos_x 81.5
    mos MPB p 0.42 1 1 0 $pmos_x 78.0
    mos MNB n 0.42 1 1 0 $nmos_x 78.0
    mos MR n 0.42 0.15 1 0 $nmos_x 74.0

    # Timer mirror, long and narrow as the detector's PMOS and above them:
    # while the supply ramps with EN tied high, the gate line overshoots and
    # the mirror's diode is not yet in regulation, and a short mirror would
    # charge TIMER most of the way at once
    set mirror_y 52.0
    mos MTD p 0.5 16 1 90 -117.3 $mirror_y
    mos MTP p 0.5 16 1 90 -115.9 $mirror_y

    # Long lines run north on metal3 on the east side and turn west on
    # metal2. CLOSE runs westmost, since its bar to the pole's switch stays on
    # metal3 across the IREF trunk.
    set close_x -111.1
    set down_x -110.35
    set mirror_x -109.6
    set rail_left -118.55
    set rail_right -118.05

    # VSS: rail of the west column, joined to the tie by a bar at the foot
    tap psd $rail_left $strip_bottom $rail_right -45.8
    rect m1 $rail_left $strip_bottom $tie_left [expr {$strip_bottom + 0.4}]
    foreach {name index} {MH1A 1 MSP 1} {
        reach $name strips $index m1 $rail_right 0
    }
    rect m1 $rail_left -46.3 $rail_right [lindex [terminal MH1A strips 1] 3]
    foreach {name index} {MH2A 0 MDN 0 MDN 2 MTN 0 MS2 1 MS1 1 MR 1 MC 0 MC 1 MC 2} {
        reach $name strips $index m1 $tie_left 0
    }

    # IREF: the trunk between the columns, every gate on it, the port at its foot
    rect m2 $trunk_west [expr {$strip_bottom - 0.75}] $trunk_east -12.0
    foreach name {MH1A MH2A MTN} {
        lassign [centre $name gates] x y
        foreach dy {-5.0 5.0} {
            via via1 $x [expr {$y + $dy}]
        }
    }
    lassign [terminal MDN gates 0] x0 y0 x1 y1
    lassign [terminal MDN gates 1] - - - y1
    rect m1 $x0 $y0 $x1 $y1
    for {set k 0} {$k < 2} {incr k} {
        via via1 {*}[centre MDN gates $k]
    }
    set x [expr {($trunk_west + $trunk_east) / 2.0}]
    set y [expr {$strip_bottom - 0.45}]
    via via2 $x $y
    label_port IREF 6 m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]

    # Islands: each line west to its switch's drain and down to its hold
    foreach {net x0} {B1 -115.61 B2 -113.76} {
        lassign [dict get $line $net] y0 y1
        rect m2 $x0 $y0 [dict get $line_east $net] $y1
    }
    lassign [centre MH1A strips 0] x y
    via via1 $x $y
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] 3.0
    lassign [centre MH2A strips 1] x y
    via via1 $x $y
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] -1.2
    lassign [terminal MS2 strips 0] x0 y0 x1 y1
    rect m1 $x0 -2.5 $x1 $y0
    via via1 [expr {($x0 + $x1) / 2.0}] -2.1
    lassign [centre MS1 strips 0] x y
    via via1 $x [expr {$y - 3.6}]
    rect m2 [expr {$x - 0.13}] 1.2 [expr {$x + 0.13}] [expr {$y - 3.6}]
    label_net B1 m2 -115.41 2.1
    label_net B2 m2 -113.56 -2.1

    # BP: the port on the west edge and the pole's switch
    set y $bp_y
    lassign [terminal MSP strips 0] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    rect m2 -118.9 [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    via via2 -118.7 $y
    label_port BP 7 m3 -119.0 [expr {$y - 0.3}] -118.4 [expr {$y + 0.3}]
    via via1 $x [expr {$y1 - 0.25}]
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.25}] [expr {$x + 0.13}] $y

    # CLOSE: down the east side to C1's and C2's switches, and across to the
    # pole's switch
    lassign [terminal MSP gates] x0 y0 x1 y1
    set y [expr {$y0 - 0.35}]
    rect m1 $x0 $y $x1 $y1
    via via1 -117.0 $y
    via via2 -117.0 $y
    rect m3 -117.2 [expr {$y - 0.2}] [expr {$close_x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$close_x - 0.2}] [expr {$y - 0.2}] [expr {$close_x + 0.2}] 80.5
    foreach name {MS2 MS1} {
        lassign [terminal $name gates] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        rect m1 $x0 $y0 $close_x $y1
        via via1 $close_x $y
        via via2 $close_x $y
    }
    label_net CLOSE m3 $close_x 0

    # DOWN and MIRROR from the detector and the mirror's NMOS
    foreach k {1} {
        lassign [centre MDN strips $k] - y
        via via1 $down_x $y
        via via2 $down_x $y
    }
    lassign [terminal MTN strips 1] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    rect m1 $x1 $y0 [expr {$mirror_x + 0.2}] $y1
    via via1 $mirror_x $y
    via via2 $mirror_x $y
    set down_bottom [lindex [centre MDN strips 1] 1]
    rect m3 [expr {$down_x - 0.2}] $down_bottom [expr {$down_x + 0.2}] 74.5
    rect m3 [expr {$mirror_x - 0.2}] $y [expr {$mirror_x + 0.2}] [expr {$mirror_y + 0.3}]
    label_net DOWN m3 $down_x 0
    label_net MIRROR m3 $mirror_x 0

    # Detector's PMOS: VDD at MDPB's top, DOWN_MID across their feet, DOWN
    # from MDPA's top, gates to the tie on metal2
    set well_right -114.7
    rect nwell -118.75 19.0 $well_right 84.0
    tap nsd $rail_left 19.2 $rail_right 83.8
    reach MDPB strips 0 m1 $rail_right 0
    foreach name {MDPB MDPA} {
        lassign [terminal $name strips 1] x0 y0 x1 y1
        rect m1 $x0 [expr {$y0 - 0.7}] $x1 $y1
    }
    lassign [terminal MDPB strips 1] x0 y0
    lassign [terminal MDPA strips 1] - - x1
    rect m1 $x0 [expr {$y0 - 0.7}] $x1 [expr {$y0 - 0.4}]
    label_net DOWN_MID m1 [expr {($x0 + $x1) / 2.0}] [expr {$y0 - 0.55}]
    lassign [centre MDPA strips 0] x y
    via via1 $x $y
    rect m2 $x [expr {$y - 0.18}] $down_x [expr {$y + 0.18}]
    via via2 $down_x $y
    foreach name {MDPB MDPA} {
        lassign [centre $name gates] x
        via via1 $x $timer_y
    }
    rect m2 [lindex [centre MDPB gates] 0] [expr {$timer_y - 0.18}] $tie_right [expr {$timer_y + 0.18}]

    # TIMER: up the timer capacitor's gate line to the NAND's second gate,
    # with the mirror's output and the reset on the way
    lassign [terminal MC gates 0] x0 y0 x1
    lassign [terminal MNB gates] - - - timer_top
    rect m1 $x0 $y0 $x1 $timer_top
    set timer_left $x0
    set timer_right $x1
    lassign [terminal MPB gates] x0 y0
    lassign [terminal MNB gates] - - x1 y1
    rect m1 $x0 $y0 $x1 $y1
    lassign [centre MTP strips 1] x y
    via via1 $x $y
    rect m2 $x [expr {$y - 0.18}] [expr {$timer_left + 0.2}] [expr {$y + 0.18}]
    via via1 [expr {$timer_left + 0.2}] $y
    reach MR strips 0 m1 $timer_right 0
    label_net TIMER m1 [expr {($timer_left + $timer_right) / 2.0}] 50.0

    # Sources of the PMOS to the VDD rail, the mirror's on metal2 over MTD's
    # gate contact
    foreach name {MPA MPB} {
        reach $name strips 0 m1 $rail_right 0
    }
    reach MTD strips 0 m1 $rail_right 0
    lassign [centre MTP strips 0] x y
    via via1 $x $y
    rect m2 $rail_left [expr {$y - 0.18}] $x [expr {$y + 0.18}]
    via via1 [expr {($rail_left + $rail_right) / 2.0}] $y

    # MIRROR: both gates joined on metal2 and in to the line, MTD's drain
    # down to its gate
    foreach name {MTD MTP} {
        lassign [centre $name gates] x
        via via1 $x $mirror_y
    }
    rect m2 [lindex [centre MTD gates] 0] [expr {$mirror_y - 0.18}] $mirror_x [expr {$mirror_y + 0.18}]
    via via2 $mirror_x $mirror_y
    lassign [terminal MTD strips 1] sx0 sy0 sx1 sy1
    lassign [terminal MTD gates] gx0 gy0 gx1 gy1
    rect m1 $sx0 $sy0 $gx1 $sy1
    rect m1 $gx0 [expr {min($sy0, $gy0)}] $gx1 [expr {max($sy1, $gy1)}]

    # FSEL across both first gates, up to the port
    lassign [terminal MPA gates] x0 y0
    lassign [terminal MNA gates] - - x1 y1
    rect m1 $x0 $y0 $x1 $y1
    set fsel_x -114.6
    set y [expr {($y0 + $y1) / 2.0}]
    via via1 $fsel_x $y
    via via2 $fsel_x $y
    rect m3 [expr {$fsel_x - 0.2}] $y [expr {$fsel_x + 0.2}] [expr {$strip_top - 0.6}]
    label_port FSEL 5 m3 [expr {$fsel_x - 0.3}] [expr {$strip_top - 0.6}] [expr {$fsel_x + 0.3}] [expr {$strip_top + 0.4}]

    # CLOSE from the NAND's drains: the PMOS on one metal2 bar, MNB on
    # metal2 below it. MNA, on FSEL, sits at VSS's end of the NMOS pair, so
    # that SERIES never floats while FSEL is high.
    set close_y 80.3
    lassign [terminal MPA strips 1] x0 y0 x1
    rect m1 $x0 [expr {$close_y - 0.15}] $x1 $y0
    via via1 [expr {($x0 + $x1) / 2.0}] $close_y
    lassign [terminal MNB strips 1] x0 y0 x1
    set x [expr {($x0 + $x1) / 2.0}]
    rect m1 $x0 76.75 $x1 $y0
    via via1 $x 76.9
    rect m2 [expr {$x - 0.13}] 76.72 $close_x 77.08
    via via2 $close_x 76.9
    lassign [centre MNA strips 0] x y
    via via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {($tie_left + $tie_right) / 2.0}] [expr {$y + 0.18}]
    via via1 [expr {($tie_left + $tie_right) / 2.0}] $y
    lassign [terminal MPB strips 1] x0 y0 x1
    set x [expr {($x0 + $x1) / 2.0}]
    rect m1 $x0 [expr {$y0 - 0.55}] $x1 $y0
    via via1 $x [expr {$y0 - 0.4}]
    rect m2 [expr {$x - 0.13}] [expr {$y0 - 0.4}] [expr {$x + 0.13}] $close_y
    rect m2 [lindex [centre MPA strips 1] 0] [expr {$close_y - 0.18}] $close_x [expr {$close_y + 0.18}]
    via via2 $close_x $close_y

    # SERIES from MNA's drain down to MNB's source
    lassign [terminal MNA strips 1] x0 y0 x1
    set x [expr {($x0 + $x1) / 2.0}]
    rect m1 $x0 [expr {$close_y - 1.0}] $x1 $y0
    via via1 $x [expr {$close_y - 0.85}]
    lassign [terminal MNB strips 0] sx0 sy0 sx1
    set sx [expr {($sx0 + $sx1) / 2.0}]
    rect m1 $sx0 [expr {$sy0 - 0.55}] $sx1 $sy0
    via via1 $sx [expr {$sy0 - 0.4}]
    rect m2 [expr {$x - 0.13}] [expr {$sy0 - 0.4}] [expr {$x + 0.13}] [expr {$close_y - 0.85}]
    rect m2 $sx [expr {$sy0 - 0.58}] [expr {$x + 0.13}] [expr {$sy0 - 0.22}]
    label_net SERIES m1 $x [expr {$close_y - 0.5}]

    # DOWN into the reset's gate
    lassign [centre MR gates] x y
    via via1 $x $y
    rect m2 $x [expr {$y - 0.18}] $down_x [expr {$y + 0.18}]
    via via2 $down_x $y

    # VDD: the rail up to the port
    set x [expr {($rail_left + $rail_right) / 2.0}]
    set y [expr {$strip_top - 0.5}]
    via via1 $x $y
    via via2 $x $y
    label_port VDD 4 m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$strip_top + 0.4}]

    # top-plate straps, C1 to the north bus and C2 to the south bus.
    # Every strap starts at the far unit of its column and crosses one dummy.
    set north [expr {$top + $bus_gap}]
    set south [expr {$bottom - $bus_gap}]
    foreach net {C1 C2} {
        set bus_left 1e9
        set bus_right -1e9
        for {set column 0} {$column < [llength $columns]} {incr column} {
            if {[lindex $columns $column] ne $net} continue
            set x [expr {[column_x $column] + $plate_x}]
            set strap_left [expr {$x - $strap_width / 2}]
            set strap_right [expr {$x + $strap_width / 2}]
            # Magic can't stack via4 on the unit's mimcc, so each unit's via4 sits
            # on a metal4 tab in the gap above its plate.
            foreach y [dict get $tabs $column] {
                rect m4 [expr {$x - $via_width / 2}] [expr {$y - 0.4}] \
                    [expr {$x + $via_width / 2}] [expr {$y + 0.3}]
                rect via4 [expr {$x - $via_width / 2}] [expr {$y + 0.05}] \
                    [expr {$x + $via_width / 2}] [expr {$y + 0.05 + $via_height}]
            }
            set first [lindex [dict get $tabs $column] 0]
            set last [lindex [dict get $tabs $column] end]
            if {$net eq "C1"} {
                rect m5 $strap_left [expr {$first - 0.4}] $strap_right [expr {$north + $bus_width}]
            } else {
                rect m5 $strap_left [expr {$south - $bus_width}] $strap_right [expr {$last + $via_height + 0.45}]
            }
            set bus_left [expr {min($bus_left, $strap_left)}]
            set bus_right [expr {max($bus_right, $strap_right)}]
        }
        if {$net eq "C1"} {
            rect m5 $bus_left $north $bus_right [expr {$north + $bus_width}]
        } else {
            rect m5 $bus_left [expr {$south - $bus_width}] $bus_right $south
        }
    }

    label_port C1 1 m5 [expr {[column_x 1] + $plate_x - 1.0}] [expr {$north + 1.0}] \
        [expr {[column_x 1] + $plate_x + 1.0}] [expr {$north + 3.0}]
    label_port C2 2 m5 [expr {[column_x 2] + $plate_x - 1.0}] [expr {$south - 3.0}] \
        [expr {[column_x 2] + $plate_x + 1.0}] [expr {$south - 1.0}]
    label_port VSS 3 m3 $tie_left -10 $left 10

    # stop on any rule error rather than write a bad layout
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors != 0} {
        # boxes come in Magic's internal units of 5 nm
        foreach {why boxes} [drc listall why] {
            foreach b [lrange $boxes 0 5] {
                puts "$why: [lmap v $b {format %.3f [expr {$v / 200.0}]}]"
            }
        }
        error "magic drc: $errors errors"
    }

    gds write build/layout/luzcs_caps.gds
} message]} {
    puts stderr "luzcs_caps: $message"
    exit 1
}
quit -noprompt
