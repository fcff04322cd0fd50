# LUZCS trim DAC unit mirror array, common centroid inside a ring of dummy units

# Upper half of the array, top row first. The lower half is its point mirror about
# the centre, so every net of an even unit count has the array's centroid, and the
# single LSB units A (D1_B0) and a (D2_B0) sit one above the other at the centre.
set half {
    RUFfRTPpRRUFfEeDdSsKRTPpRUFfR
    RUFfRTPpRRUFfEeDdSsKRTPpRUFfR
    RUFfRPpEeRUTFfDdSsKRRPpEeUFfR
    RUFfRTEeRRUFfPpDdCcKRTEeRUFfR
    RUFfEeRUFfRTPpACcBbUFfREeUFfR
}
set drains {
    R DREF P D1_BASE A D1_B0 B D1_B1 C D1_B2 D D1_B3 E D1_B4 F D1_B5
    p D2_BASE a D2_B0 b D2_B1 c D2_B2 d D2_B3 e D2_B4 f D2_B5
    S DSF1 s DSF2 U DBUF K DBIAS T DREP
}

# Straps at the array's edges, nearest first
set left_straps {GATE DREF D1_BASE D1_B5 D1_B4 D1_B3 D1_B2 D1_B1 D1_B0 DSF1 DBIAS}
set right_straps {D2_BASE D2_B5 D2_B4 D2_B3 D2_B2 D2_B1 D2_B0 DSF2 DBUF DREP}

# Geometry in um, about each unit's gate centre
set pitch_x 5.0
set pitch_y 7.7
set columns 29
set gate_y 1.12
set track_pitch 0.46
set tracks 14
set drain_x 2.19
set strap_pitch 0.8

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# One unit with its piece of the substrate rail at its foot
proc draw_unit {name} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        {w 2 l 4 nf 1 guard 0 topc 1 botc 0}]   ;# W 2 / L 4 as in the schematic, Vdsat held at 125 C
    rect psd -2.5 -6.20 2.5 -5.72
    rect psc -2.3 -6.045 2.3 -5.875
    rect locali -2.38 -6.125 2.38 -5.795
    rect mcon -2.3 -6.045 2.3 -5.875
    rect metal1 -2.5 -6.20 2.5 -5.72
    rect metal1 -2.26 -5.9 -2.03 0.845
}

# Active unit, its drain strip under all fourteen tracks of the row
draw_unit luzcs_dac_array_unit
rect metal1 2.03 -5.50 2.35 0.845
rect metal1 -0.2 0.96 0.2 1.28
via1 0 $gate_y

# Dummies tie gate, drain and source to the rail, so that LVS drops them
draw_unit luzcs_dac_array_dummy
rect metal1 2.03 -5.9 2.35 0.845
rect metal1 -2.26 0.7 -1.9 1.235

# Full array map, dummy ring included
set rows {}
foreach line $half {
    if {[string length $line] != $columns} {
        puts stderr "error: row $line is not $columns units"
        exit 1
    }
    lappend rows ".$line."
}
foreach line [lreverse $half] {
    lappend rows ".[string map {A a a A} [string reverse $line]]."
}
set ring [string repeat . [expr {$columns + 2}]]
set rows [list $ring {*}$rows $ring]
set row_count [llength $rows]

load luzcs_dac_array -silent
set strap_x [dict create]
set index 0
foreach net $left_straps {
    dict set strap_x $net [expr {-2.5 - $strap_pitch * ($index + 1)}]
    incr index
}
set index 0
foreach net $right_straps {
    dict set strap_x $net [expr {($columns + 1) * $pitch_x + 2.5 + $strap_pitch * ($index + 1)}]
    incr index
}

# Units, and each row's drain tracks
set gate_rows {}
for {set r 0} {$r < $row_count} {incr r} {
    set line [lindex $rows [expr {$row_count - 1 - $r}]]
    set y [expr {$r * $pitch_y}]
    set spans [dict create]
    for {set c 0} {$c < [string length $line]} {incr c} {
        set x [expr {$c * $pitch_x}]
        set code [string index $line $c]
        if {$code eq "."} {
            box values 0 0 0 0
            getcell luzcs_dac_array_dummy child 0 0 parent ${x}um ${y}um
            continue
        }
        if {![dict exists $drains $code]} {
            puts stderr "error: unknown unit code $code"
            exit 1
        }
        box values 0 0 0 0
        getcell luzcs_dac_array_unit child 0 0 parent ${x}um ${y}um
        dict lappend spans [dict get $drains $code] [expr {$x + $drain_x}]
    }
    if {[dict size $spans] == 0} {
        continue
    }
    if {[dict size $spans] > $tracks} {
        puts stderr "error: row $r needs [dict size $spans] drain tracks, $tracks drawn"
        exit 1
    }
    lappend gate_rows [expr {$y + $gate_y}]

    set track 0
    foreach net [dict values $drains] {
        if {![dict exists $spans $net]} {
            continue
        }
        incr track
        set track_y [expr {$y + $gate_y - $track_pitch * $track}]
        set xs [lsort -real [dict get $spans $net]]
        set strap [dict get $strap_x $net]
        if {$net in $left_straps} {
            rect metal2 [expr {$strap - 0.3}] [expr {$track_y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$track_y + 0.15}]
        } else {
            rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$track_y - 0.15}] [expr {$strap + 0.3}] [expr {$track_y + 0.15}]
        }
        foreach x $xs {
            via1 $x $track_y
        }
        via2 $strap $track_y
    }
}

# Gate line, one track a row joined by one strap
set strap [dict get $strap_x GATE]
foreach track_y $gate_rows {
    rect metal2 [expr {$strap - 0.3}] [expr {$track_y - 0.15}] [expr {$columns * $pitch_x + 0.3}] [expr {$track_y + 0.15}]
    via2 $strap $track_y
}

# Edge straps on metal3, with the port labels
set bottom -6.20
set top [expr {($row_count - 1) * $pitch_y + 1.28}]
dict for {net x} $strap_x {
    rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
    box values [expr {$x - 0.2}]um [expr {$top - 1}]um [expr {$x + 0.2}]um ${top}um
    label $net c metal3
}

# VSS straps on metal1 at both sides, joining every row's rail
set left_vss [expr {-2.5 - $strap_pitch * ([llength $left_straps] + 1.5)}]
set right_vss [expr {($columns + 1) * $pitch_x + 2.5 + $strap_pitch * ([llength $right_straps] + 1.5)}]
rect metal1 [expr {$left_vss - 0.8}] $bottom $left_vss [expr {($row_count - 1) * $pitch_y - 5.72}]
rect metal1 $right_vss $bottom [expr {$right_vss + 0.8}] [expr {($row_count - 1) * $pitch_y - 5.72}]
for {set r 0} {$r < $row_count} {incr r} {
    set y [expr {$r * $pitch_y}]
    rect metal1 $left_vss [expr {$y - 6.20}] -2.5 [expr {$y - 5.72}]
    rect metal1 [expr {($columns + 1) * $pitch_x + 2.5}] [expr {$y - 6.20}] $right_vss [expr {$y - 5.72}]
}
box values [expr {$left_vss - 0.8}]um [expr {$bottom}]um ${left_vss}um [expr {$bottom + 1}]um
label VSS c metal1

# Magic's own rules first, so that a broken array is never written
select top cell
drc check
drc catchup
set errors [drc list count total]
if {$errors != 0} {
    puts stderr "error: $errors DRC errors in luzcs_dac_array"
    exit 1
}

gds write build/layout/luzcs_dac_array.gds
quit -noprompt
