# LUZCS integrating capacitors C1 and C2, one common-centroid MIM array

# unit 23.9 x 23.9 um, 1.16 pF at tt, under the generator's 30 um limit
set side 23.9
set unit [list w $side l $side]
set half [expr {$side / 2.0}]

# unit geometry as the generator draws it, relative to its origin
set plate_x -0.73
set plate_right [expr {$plate_x + $half - 0.175}]
set plate_top [expr {$half - 0.175}]
set contact_left [expr {$plate_x + $half + 1.205}]
set unit_half_x [expr {$half + 0.93}]
set unit_half_y [expr {$half + 0.2}]

# the generator's own spacings, 1.2 um between plates in both directions
set pitch_x [expr {2 * $unit_half_x + 1.2}]
set pitch_y [expr {2 * $unit_half_y + 1.2}]

# C1 = 16 units in four columns, C2 = 8 units in two, inside a ring of dummies.
# Whole columns share one net, so that each top-plate strap sees only its own
# plates, and the ABAABA order puts both centroids on the array's centre.
set columns {D C1 C2 C1 C1 C2 C1 D}
set rows 6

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

proc column_x {column} {
    global pitch_x columns
    return [expr {($column - ([llength $columns] - 1) / 2.0) * $pitch_x}]
}

proc row_y {row} {
    global pitch_y rows
    return [expr {($row - ($rows - 1) / 2.0) * $pitch_y}]
}

if {[catch {
    # one unit cell, placed 48 times
    load luzcs_caps_unit
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $unit]

    load luzcs_caps
    for {set column 0} {$column < [llength $columns]} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [column_x $column]
            set y [row_y $row]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell luzcs_caps_unit child 0 0
            set net [lindex $columns $column]
            if {$net eq "D" || $row == 0 || $row == $rows - 1} {
                # dummy top plate tied to its own bottom-plate contact, so LVS drops it
                paint_box m4 [expr {$x + $plate_right - 1.0}] [expr {$y - 2.0}] \
                    [expr {$x + $contact_left + 0.2}] [expr {$y + 2.0}]
            }
        }
    }

    # bottom plates, one metal3 sheet on VSS
    set left [expr {[column_x 0] - $unit_half_x}]
    set right [expr {[column_x [expr {[llength $columns] - 1}]] + $unit_half_x}]
    set bottom [expr {[row_y 0] - $unit_half_y}]
    set top [expr {[row_y [expr {$rows - 1}]] + $unit_half_y}]
    paint_box m3 $left $bottom $right $top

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

    # top-plate straps, C1 to the north bus and C2 to the south bus.
    # Every strap starts at the far unit of its column and crosses one dummy,
    # so each unit carries the same strap and the wiring keeps the 2:1 ratio.
    set north [expr {$top + $bus_gap}]
    set south [expr {$bottom - $bus_gap}]
    set first_row [row_y 1]
    set last_row [row_y [expr {$rows - 2}]]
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
            for {set row 1} {$row < $rows - 1} {incr row} {
                set y [expr {[row_y $row] + $plate_top}]
                paint_box m4 [expr {$x - $via_width / 2}] [expr {$y - 0.4}] \
                    [expr {$x + $via_width / 2}] [expr {$y + 0.3}]
                paint_box via4 [expr {$x - $via_width / 2}] [expr {$y + 0.05}] \
                    [expr {$x + $via_width / 2}] [expr {$y + 0.05 + $via_height}]
            }
            if {$net eq "C1"} {
                paint_box m5 $strap_left [expr {$first_row + $plate_top - 0.4}] \
                    $strap_right [expr {$north + $bus_width}]
            } else {
                paint_box m5 $strap_left [expr {$south - $bus_width}] \
                    $strap_right [expr {$last_row + $plate_top + $via_height + 0.45}]
            }
            set bus_left [expr {min($bus_left, $strap_left)}]
            set bus_right [expr {max($bus_right, $strap_right)}]
        }
        if {$net eq "C1"} {
            paint_box m5 $bus_left $north $bus_right [expr {$north + $bus_width}]
        } else {
            paint_box m5 $bus_left [expr {$south - $bus_width}] $bus_right $south
        }
        label $net c m5
    }
    box values ${tie_left}um -10um ${left}um 10um
    label VSS c m3
    port makeall

    # stop on any rule error rather than write a bad layout
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors != 0} {
        error "magic drc: $errors errors"
    }

    gds write build/layout/luzcs_caps.gds
} message]} {
    puts stderr "luzcs_caps: $message"
    exit 1
}
quit -noprompt
