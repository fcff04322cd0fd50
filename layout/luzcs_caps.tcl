# LUZCS integrating capacitors C1 and C2, one common-centroid MIM array, with
# the FSEL switches and their inverter beside it

# Units, w across and l up, each part's own (the schematic gives the sizing).
# Both switched parts share the main unit, C1's fixed part is a little
# shorter and C2's a smaller square on the same centres. The dummy rows take
# a shorter plate, which keeps the array inside the macro's frame.
set main {w 23.9 l 27.09}
set fixed {w 23.9 l 26.09}
set small {w 18.55 l 18.55}
set edge {w 23.9 l 18.52}

# unit geometry as the generator draws it, relative to its origin: the plate
# sits 0.73 um west of the origin at any size, its bottom-plate contact east
set width [dict get $main w]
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

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

# Via stack from metal1 up to metal5
proc stack {x y} {
    foreach kind {via1 via2 via3 via4} {
        via $kind $x $y
    }
    paint_box m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

proc label_port {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

proc column_x {column} {
    global pitch_x columns
    return [expr {($column - ([llength $columns] - 1) / 2.0) * $pitch_x}]
}

# Unit of a row: the switched parts' in rows 2 and 3, C1's fixed part's in
# rows 1 and 4, the shorter dummy at the edges
proc row_unit {row} {
    global rows main fixed edge switched_rows
    if {$row == 0 || $row == $rows - 1} {
        return $edge
    }
    return [expr {$row in $switched_rows ? $main : $fixed}]
}

proc unit_half_y {row} {
    return [expr {[dict get [row_unit $row] l] / 2.0 + 0.2}]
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

# Single-finger transistors from the kit's generator, gate contact on the
# given side. Returns the two strips' x, the diffusion's far edge and the gate
# pad's y span; the device is placed by its diffusion edge on the gate side.
proc transistor {type w x edge gate_side} {
    set name [string map {. p} "luzcs_caps_${type}_${w}_$gate_side"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set draw [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $type]
        set contacts [expr {$gate_side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        sky130::${draw}_draw [dict merge [sky130::${draw}_defaults] \
            [list w $w l 0.15 nf 1 guard 0] $contacts]
    }
    set shift [expr {$type eq "p" ? 0.18 : 0.155}]
    if {$gate_side eq "bottom"} {
        set y [expr {$edge + $w / 2.0 - $shift}]
        set far [expr {$edge + $w}]
        set pad [expr {$type eq "p" ? [list [expr {$edge - 0.435}] [expr {$edge - 0.205}]] \
            : [list [expr {$edge - 0.39}] [expr {$edge - 0.16}]]}]
    } else {
        set y [expr {$edge - $w / 2.0 + $shift}]
        set far [expr {$edge - $w}]
        set pad [list [expr {$edge + 0.16}] [expr {$edge + 0.39}]]
    }
    load luzcs_caps
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
    return [list [list [expr {$x - 0.22}] [expr {$x + 0.22}]] $far $pad]
}

proc m1_strip {x from to} {
    paint_box m1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
}

if {[catch {
    # one cell a unit size
    foreach {cell size} [list luzcs_caps_unit $main luzcs_caps_fixed $fixed luzcs_caps_small $small \
            luzcs_caps_edge $edge] {
        load $cell
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $size]
    }

    load luzcs_caps
    set tabs [dict create]
    for {set column 0} {$column < [llength $columns]} {incr column} {
        set net [lindex $columns $column]
        for {set row 0} {$row < $rows} {incr row} {
            set x [column_x $column]
            set y [row_y $row]
            set dummy [expr {$net eq "D" || $row == 0 || $row == $rows - 1}]
            set cell [dict get {0 luzcs_caps_edge 1 luzcs_caps_fixed 2 luzcs_caps_unit 3 luzcs_caps_unit
                4 luzcs_caps_fixed 5 luzcs_caps_edge} $row]
            set plate_l [dict get [row_unit $row] l]
            if {!$dummy && $net eq "C2" && $row ni $switched_rows} {
                set cell luzcs_caps_small
                set plate_l [dict get $small l]
            }
            box values ${x}um ${y}um ${x}um ${y}um
            getcell $cell child 0 0
            if {$dummy} {
                # dummy top plate tied to its own bottom-plate contact, so LVS drops it
                paint_box m4 [expr {$x + $plate_right - 1.0}] [expr {$y - 2.0}] \
                    [expr {$x + $contact_left + 0.2}] [expr {$y + 2.0}]
            } else {
                dict lappend tabs $column [expr {$y + $plate_l / 2.0 - 0.175}]
            }
        }
    }

    # Bottom plates: one metal3 sheet on VSS round a band of islands, rows 2
    # and 3 of the active columns, each island 1.2 um from its neighbours
    set left [expr {[column_x 0] - $unit_half_x}]
    set right [expr {[column_x [expr {[llength $columns] - 1}]] + $unit_half_x}]
    set bottom [expr {[row_y 0] - [unit_half_y 0]}]
    set top [expr {[row_y [expr {$rows - 1}]] + [unit_half_y [expr {$rows - 1}]]}]
    paint_box m3 $left $bottom $right $top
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
        paint_box m3 $x0 $band_bottom $x1 $band_top
    }

    # Islands joined on metal2 under the band: via2s in the gap between rows 2
    # and 3, clear of the plates, B2's line below the gap and B1's above it
    set line {B1 {1.2 3.0} B2 {-3.0 -1.2}}
    set stub {B1 {-0.225 3.0} B2 {-3.0 0.225}}
    foreach {net group} $islands {
        set x0 [expr {[column_x [lindex $group 0]] - $half + 1.0}]
        set x1 [expr {[column_x [lindex $group end]] + $half - 3.0}]
        for {set x $x0} {$x <= $x1} {set x [expr {$x + 1.0}]} {
            via via2 $x 0
        }
        lassign [dict get $stub $net] y0 y1
        paint_box m2 [expr {$x0 - 0.2}] $y0 [expr {$x1 + 0.2}] $y1
    }

    # substrate tie on the west side, stacked up to the sheet
    set tie_left [expr {$left - 3.0}]
    set tie_right [expr {$left - 1.0}]
    paint_box psd $tie_left -10 $tie_right 10
    paint_box li $tie_left -10 $tie_right 10
    paint_box m1 $tie_left -10 $tie_right 10
    paint_box m2 $tie_left -10 $tie_right 10
    paint_box psc [expr {$tie_left + 0.3}] -9.7 [expr {$tie_right - 0.3}] 9.7
    paint_box mcon [expr {$tie_left + 0.3}] -9.7 [expr {$tie_right - 0.3}] 9.7
    paint_box via1 [expr {$tie_left + 0.3}] -9.7 [expr {$tie_right - 0.3}] 9.7
    paint_box via2 [expr {$tie_left + 0.3}] -9.7 [expr {$tie_right - 0.3}] 9.7
    paint_box m3 $tie_left -10 $left 10

    # Switches and inverter east of the array. Each switch stands under the
    # PMOS that ties its island to its top plate in the 1 MHz mode, with their
    # gates joined across the channel between the rows.
    set nmos_top -20.0
    set pmos_bottom -18.6
    set rail -29.4
    set vdd_rail -16.9
    set column_b2 110.2
    set column_b1 111.8
    set column_inverter 114.4
    set stack_c2 {108.6 -16.2}
    set stack_c1 {112.9 -12.5}

    lassign [transistor n 4 $column_b2 $nmos_top top] strips far pad
    lassign $strips ms2_vss ms2_b2
    m1_strip $ms2_vss $far $rail
    set gate_low [lindex $pad 0]
    lassign [transistor n 8 $column_b1 $nmos_top top] strips far pad
    lassign $strips ms1_b1 ms1_vss
    m1_strip $ms1_vss $far $rail
    lassign [transistor n 0.42 $column_inverter $nmos_top top] strips far pad
    lassign $strips mnf_vss mnf_out
    m1_strip $mnf_vss $far $rail
    set mnf_far $far

    lassign [transistor p 1 $column_b2 $pmos_bottom bottom] strips far pad
    lassign $strips mb2_c2 mb2_b2
    set gate_high [lindex $pad 1]
    set pmos_far $far
    lassign [transistor p 1 $column_b1 $pmos_bottom bottom] strips far pad
    lassign $strips mb1_b1 mb1_c1
    lassign [transistor p 0.42 $column_inverter $pmos_bottom bottom] strips far pad
    lassign $strips mpf_vdd mpf_out
    set mpf_far $far

    # gates: FSELB down each switch column and along the channel, FSEL across
    # the inverter's channel and out east
    foreach x [list $column_b2 $column_b1] {
        paint_box m1 [expr {$x - 0.145}] $gate_low [expr {$x + 0.145}] $gate_high
    }
    set channel [expr {($nmos_top + $pmos_bottom) / 2.0}]
    paint_box m1 $column_b2 [expr {$channel - 0.15}] 112.6 [expr {$channel + 0.15}]
    paint_box m1 [expr {$column_inverter - 0.145}] $gate_low [expr {$column_inverter + 0.145}] $gate_high
    paint_box m1 $column_inverter [expr {$channel - 0.15}] 115.45 [expr {$channel + 0.15}]
    via via1 115.25 $channel
    via via2 115.25 $channel

    # inverter output: both drains up and down to metal2, over to the channel bar
    set out_high [expr {$mpf_far + 0.3}]
    set out_low [expr {$mnf_far - 0.5}]
    m1_strip $mpf_out $pmos_bottom $out_high
    m1_strip $mnf_out $nmos_top $out_low
    via via1 $mpf_out $out_high
    via via1 $mnf_out $out_low
    paint_box m2 [expr {$mpf_out - 0.15}] $out_low [expr {$mpf_out + 0.15}] $out_high
    paint_box m2 112.45 [expr {$out_low - 0.15}] $mpf_out [expr {$out_low + 0.15}]
    via via1 112.6 $out_low
    paint_box m1 112.45 $out_low 112.75 $channel

    # islands' lines: east under the band, then down onto the drains
    foreach {net strip from low} [list B1 $ms1_b1 [column_x 1] [expr {$nmos_top - 8.0}] \
            B2 $ms2_b2 [column_x 2] [expr {$nmos_top - 4.0}]] {
        lassign [dict get $line $net] y0 y1
        paint_box m2 [expr {$from - $half + 0.8}] $y0 [expr {$strip + 0.25}] $y1
        paint_box m2 [expr {$strip - 0.25}] [expr {$low + 0.2}] [expr {$strip + 0.25}] $y1
        m1_strip $strip $pmos_bottom [expr {$pmos_far + 0.3}]
        via via1 $strip [expr {$pmos_far + 0.3}]
        for {set y [expr {$nmos_top - 0.4}]} {$y > $low + 0.2} {set y [expr {$y - 0.6}]} {
            via via1 $strip $y
        }
    }

    # top plates of the ties: C1 from the east C1 column's strap, C2 from the
    # south bus, each down a via stack onto its PMOS's outer strip
    foreach {strip place} [list $mb2_c2 $stack_c2 $mb1_c1 $stack_c1] {
        lassign $place x y
        m1_strip $strip $pmos_bottom $y
        paint_box m1 [expr {min($strip, $x) - 0.115}] [expr {$y - 0.2}] [expr {max($strip, $x) + 0.115}] [expr {$y + 0.2}]
        stack $x $y
    }

    # VSS rail over a substrate tap, up to the sheet at its west end
    set rail_left 108.0
    set rail_right 115.0
    paint_box psd $rail_left $rail [expr {$rail_right}] [expr {$rail + 0.48}]
    paint_box psc [expr {$rail_left + 0.2}] [expr {$rail + 0.155}] [expr {$rail_right - 0.2}] [expr {$rail + 0.325}]
    paint_box li [expr {$rail_left + 0.12}] [expr {$rail + 0.075}] [expr {$rail_right - 0.12}] [expr {$rail + 0.405}]
    paint_box mcon [expr {$rail_left + 0.2}] [expr {$rail + 0.155}] [expr {$rail_right - 0.2}] [expr {$rail + 0.325}]
    paint_box m1 $rail_left $rail $rail_right [expr {$rail + 0.48}]
    via via1 [expr {$rail_left + 0.3}] [expr {$rail + 0.24}]
    via via2 [expr {$rail_left + 0.3}] [expr {$rail + 0.24}]
    paint_box m3 $right [expr {$rail - 0.2}] [expr {$rail_left + 0.5}] [expr {$rail + 0.68}]

    # N-well of the PMOS row with a tap at each end, the VDD rail over the
    # inverter's
    paint_box nwell 108.7 [expr {$pmos_bottom - 0.6}] 115.6 [expr {$vdd_rail + 0.6}]
    paint_box nsd 113.6 [expr {$vdd_rail - 0.24}] 115.2 [expr {$vdd_rail + 0.24}]
    paint_box nsc 113.8 [expr {$vdd_rail - 0.085}] 115.0 [expr {$vdd_rail + 0.085}]
    paint_box li 113.72 [expr {$vdd_rail - 0.165}] 115.08 [expr {$vdd_rail + 0.165}]
    paint_box mcon 113.8 [expr {$vdd_rail - 0.085}] 115.0 [expr {$vdd_rail + 0.085}]
    paint_box m1 113.6 [expr {$vdd_rail - 0.24}] 115.2 [expr {$vdd_rail + 0.24}]
    m1_strip $mpf_vdd $pmos_bottom $vdd_rail
    via via1 115.0 $vdd_rail
    via via2 115.0 $vdd_rail
    paint_box nsd 108.9 -18.6 109.38 -17.6
    paint_box nsc 109.055 -18.5 109.225 -17.7
    paint_box li 108.975 -18.58 109.305 -17.62
    paint_box mcon 109.055 -18.5 109.225 -17.7
    paint_box m1 109.0 -18.6 109.28 -17.6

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
                paint_box m4 [expr {$x - $via_width / 2}] [expr {$y - 0.4}] \
                    [expr {$x + $via_width / 2}] [expr {$y + 0.3}]
                paint_box via4 [expr {$x - $via_width / 2}] [expr {$y + 0.05}] \
                    [expr {$x + $via_width / 2}] [expr {$y + 0.05 + $via_height}]
            }
            set first [lindex [dict get $tabs $column] 0]
            set last [lindex [dict get $tabs $column] end]
            if {$net eq "C1"} {
                paint_box m5 $strap_left [expr {$first - 0.4}] \
                    $strap_right [expr {$north + $bus_width}]
            } else {
                paint_box m5 $strap_left [expr {$south - $bus_width}] \
                    $strap_right [expr {$last + $via_height + 0.45}]
            }
            set bus_left [expr {min($bus_left, $strap_left)}]
            set bus_right [expr {max($bus_right, $strap_right)}]
        }
        if {$net eq "C1"} {
            paint_box m5 $bus_left $north $bus_right [expr {$north + $bus_width}]
            # east stub to the tie's stack, above the end of C2's
            lassign $stack_c1 x y
            paint_box m5 [expr {$bus_right - $strap_width}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        } else {
            paint_box m5 $bus_left [expr {$south - $bus_width}] $bus_right $south
            # the bus runs on east and up to the tie's stack
            lassign $stack_c2 x y
            paint_box m5 $bus_right [expr {$south - $bus_width}] [expr {$x + 0.8}] $south
            paint_box m5 [expr {$x - 0.8}] [expr {$south - $bus_width}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        }
    }

    # internal nets named for the benches
    foreach {net x y layer} [list B1 [expr {$ms1_b1}] -10.0 m2 B2 [expr {$ms2_b2}] -10.0 m2 \
            FSELB 112.6 $channel m1] {
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c $layer
    }

    label_port C1 1 m5 [expr {[column_x 1] + $plate_x - 1.0}] [expr {$north + 1.0}] \
        [expr {[column_x 1] + $plate_x + 1.0}] [expr {$north + 3.0}]
    label_port C2 2 m5 [expr {[column_x 2] + $plate_x - 1.0}] [expr {$south - 3.0}] \
        [expr {[column_x 2] + $plate_x + 1.0}] [expr {$south - 1.0}]
    paint_box m3 114.7 [expr {$vdd_rail - 0.3}] 115.3 [expr {$vdd_rail + 0.3}]
    paint_box m3 114.95 [expr {$channel - 0.3}] 115.55 [expr {$channel + 0.3}]
    label_port VSS 3 m3 $tie_left -10 $left 10
    label_port VDD 4 m3 114.7 [expr {$vdd_rail - 0.3}] 115.3 [expr {$vdd_rail + 0.3}]
    label_port FSEL 5 m3 114.95 [expr {$channel - 0.3}] 115.55 [expr {$channel + 0.3}]

    # stop on any rule error rather than write a bad layout
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors != 0} {
        puts [drc listall why]
        error "magic drc: $errors errors"
    }

    gds write build/layout/luzcs_caps.gds
} message]} {
    puts stderr "luzcs_caps: $message"
    exit 1
}
quit -noprompt
