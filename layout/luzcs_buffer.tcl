# LUZCS output buffer layout, drawn by Magic into build/layout/luzcs_buffer.gds

# Geometry helpers, in um

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc label_port {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

proc fail {message} {
    puts stderr "luzcs_buffer: $message"
    exit 1
}

# Transistor units from the kit's generator, gate contacts below. A unit is
# placed by its gate row centre and the bottom edge of its diffusion; these
# are the generator's offsets for that, and the gate pad centre below it.
set diffusion_centre {n 0.155 p 0.18}
set pad_below {n 0.275 p 0.32}
set drawn {}

proc unit_cell {type w l nf} {
    global drawn
    set name [string map {. p} "luzcs_buffer_${type}_${w}_${l}_$nf"]
    if {$name ni $drawn} {
        set draw [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $type]
        load $name -silent
        box values 0 0 0 0
        sky130::${draw}_draw [dict merge [sky130::${draw}_defaults] \
            [list w $w l $l nf $nf guard 0 topc 0 botc 1]]
        lappend drawn $name
    }
    return $name
}

# Dummies join gate, source and drain in one bar, so that LVS drops them
proc dummy_cell {type w l} {
    global drawn pad_below diffusion_centre
    set unit [unit_cell $type $w $l 1]
    set name "${unit}_dummy"
    if {$name ni $drawn} {
        load $name -silent
        box values 0 0 0 0
        getcell $unit 0 child 0 0 parent 0 0
        set bottom [expr {[dict get $diffusion_centre $type] - $w / 2.0}]
        set pad [expr {$bottom - [dict get $pad_below $type]}]
        rect m1 [expr {-$l / 2.0 - 0.26}] [expr {$pad - 0.115}] [expr {$l / 2.0 + 0.26}] [expr {$bottom + 0.1}]
        lappend drawn $name
    }
    return $name
}

# Rows: the bottom of their diffusion, rail, and one metal2 track a net,
# gate nets below the row and source and drain nets above it
set pitch 0.6
set rows {}
set taps {}

proc row {name type base height rail below above} {
    global rows pitch
    set tracks [dict create]
    set y [expr {$base - 0.9}]
    foreach net [list $rail {*}$below] {
        dict set tracks down $net $y
        set y [expr {$y - $pitch}]
    }
    set low [expr {$y + $pitch}]
    set y [expr {$base + $height + 0.6}]
    foreach net $above {
        dict set tracks up $net $y
        set y [expr {$y + $pitch}]
    }
    dict set rows $name [dict create type $type base $base rail $rail tracks $tracks \
        low $low high [expr {$y - $pitch}]]
    return [expr {$y - $pitch}]
}

proc track {row side net} {
    global rows
    return [dict get $rows $row tracks $side $net]
}

proc tap {net x y {kind via1}} {
    global taps
    dict lappend taps [list $net $y] $x
    if {$kind ne ""} {
        via $kind $x $y
    }
}

# Lay out a row left to right from x. An item is {dummy W L}, or
# {W L NF contacts gates} with one net a contact and one a finger.
proc lay {row x items} {
    global rows diffusion_centre pad_below
    set type [dict get $rows $row type]
    set base [dict get $rows $row base]
    set rail [dict get $rows $row rail]
    set gap 0.4
    # Units first, since drawing one changes the edit cell
    set cells {}
    foreach item $items {
        if {[lindex $item 0] eq "dummy"} {
            lappend cells [dummy_cell $type [lindex $item 1] [lindex $item 2]]
        } else {
            lappend cells [unit_cell $type {*}[lrange $item 0 2]]
        }
    }
    load luzcs_buffer -silent
    foreach item $items cell $cells {
        if {[lindex $item 0] eq "dummy"} {
            lassign $item - w l
            set nf 1
        } else {
            lassign $item w l nf contacts gates
        }
        set finger [expr {$l + 0.29}]
        set half [expr {($nf * $finger + 0.29) / 2.0}]
        set x [expr {$x + $half}]
        set origin [expr {$base + $w / 2.0 - [dict get $diffusion_centre $type]}]
        set pad [expr {$base - [dict get $pad_below $type]}]
        box values 0 0 0 0
        if {[lindex $item 0] eq "dummy"} {
            getcell $cell 0 child 0 0 parent ${x}um ${origin}um
            set y [track $row down $rail]
            rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $pad
            tap $rail $x $y
        } else {
            getcell $cell 0 child 0 0 parent ${x}um ${origin}um
            for {set j 0} {$j <= $nf} {incr j} {
                set cx [expr {$x + ($j - $nf / 2.0) * $finger}]
                set net [lindex $contacts $j]
                set y [track $row up $net]
                rect m1 [expr {$cx - 0.115}] [expr {$base + $w - 0.1}] [expr {$cx + 0.115}] $y
                tap $net $cx $y
            }
            # Fingers on one net share a gate bar and one stub down
            set k 0
            while {$k < $nf} {
                set net [lindex $gates $k]
                set last $k
                while {$last + 1 < $nf && [lindex $gates [expr {$last + 1}]] eq $net} {
                    incr last
                }
                set gx0 [expr {$x + ($k - ($nf - 1) / 2.0) * $finger}]
                set gx1 [expr {$x + ($last - ($nf - 1) / 2.0) * $finger}]
                rect m1 [expr {$gx0 - $l / 2.0 + 0.02}] [expr {$pad - 0.115}] [expr {$gx1 + $l / 2.0 - 0.02}] [expr {$pad + 0.115}]
                set gx [expr {$x + (($k + $last) / 2 - ($nf - 1) / 2.0) * $finger}]
                set y [track $row down $net]
                rect m1 [expr {$gx - 0.15}] $y [expr {$gx + 0.15}] $pad
                tap $net $gx $y
                set k [expr {$last + 1}]
            }
        }
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

# Metal3 riser of a net at x through every track of that net from y0 to y1
proc riser {net x {y0 -1e9} {y1 1e9} {reach {}}} {
    global taps
    set ys {}
    foreach key [dict keys $taps] {
        lassign $key name y
        if {$name eq $net && $y >= $y0 && $y <= $y1} {
            lappend ys $y
        }
    }
    foreach y $ys {
        tap $net $x $y via2
    }
    set ys [lsort -real [concat $ys $reach]]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

if {[catch {

load luzcs_buffer

# Rows. The PMOS cascodes sit left of the sources in one n-well ring, their
# tracks between the sources' gate and drain tracks.
set top [row pair n 0.0 10.0 VSS {INP bias_n INN stage1} {tail fold1 fold2 VSS OUT}]
set top [row sink n [expr {$top + $pitch + 0.9 + 3 * $pitch}] 5.0 VSS {cascode_n mirror bias_n} \
    {stage1 mirror sink1 sink2 VSS bias_n cascode_n cascode_p}]
set source_base [expr {$top + 0.8 + 2.0 + 0.8 + 0.9 + $pitch}]
row source p $source_base 20.0 VDD {IBIAS} {IBIAS bias_n cascode_n fold1 fold2 OUT VDD}
row cascode p [expr {$source_base + 2.0}] 10.0 VDD {cascode_p} {fold1 fold2 stage1 mirror VDD cascode_p}

# Input pair, tail and second stage
set left 0.0
set x [lay pair $left {
    {dummy 8 1}
    {8 1 1 {VSS tail} {bias_n}}
    {10 1 4 {fold1 tail fold2 tail fold1} {INP INN INN INP}}
    {8 1 1 {tail VSS} {bias_n}}
    {dummy 8 1}
}]
set x [lay pair [expr {$x + 1.0}] {
    {dummy 10 0.5}
    {10 0.5 8 {VSS OUT VSS OUT VSS OUT VSS OUT VSS} {stage1 stage1 stage1 stage1 stage1 stage1 stage1 stage1}}
    {dummy 10 0.5}
}]
set resistor_x [expr {$x + 1.8}]
set pair_right [expr {$resistor_x + 1.5}]

# NMOS cascodes, mirror and bias
set x [lay sink $left {
    {dummy 5 0.5}
    {5 0.5 1 {sink1 stage1} {cascode_n}}
    {5 0.5 1 {sink2 mirror} {cascode_n}}
    {5 0.5 1 {mirror sink2} {cascode_n}}
    {5 0.5 1 {stage1 sink1} {cascode_n}}
    {dummy 5 0.5}
    {dummy 2.5 1}
    {2.5 1 1 {VSS sink1} {mirror}}
    {2.5 1 1 {VSS sink2} {mirror}}
    {2.5 1 1 {sink2 VSS} {mirror}}
    {2.5 1 1 {sink1 VSS} {mirror}}
    {dummy 2.5 1}
    {5 1 1 {VSS bias_n} {bias_n}}
    {2.5 1 1 {VSS cascode_p} {bias_n}}
    {1 6 1 {VSS cascode_n} {cascode_n}}
}]
set sink_right $x

# PMOS cascodes and bias diode
set x [lay cascode $left {
    {dummy 5 0.5}
    {10 0.5 1 {fold1 stage1} {cascode_p}}
    {10 0.5 1 {fold2 mirror} {cascode_p}}
    {10 0.5 1 {mirror fold2} {cascode_p}}
    {10 0.5 1 {stage1 fold1} {cascode_p}}
    {dummy 5 0.5}
    {1 2 1 {VDD cascode_p} {cascode_p}}
}]

# PMOS sources and output load
set x [lay source [expr {$x + 1.0}] {
    {dummy 20 1}
    {20 1 1 {VDD IBIAS} {IBIAS}}
    {20 1 1 {VDD bias_n} {IBIAS}}
    {10 1 1 {VDD cascode_n} {IBIAS}}
    {dummy 20 1}
    {16 1 8 {VDD fold1 VDD fold2 VDD fold2 VDD fold1 VDD} {IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS}}
    {dummy 20 1}
    {20 1 20 {VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD}
        {IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS}}
    {dummy 20 1}
}]
set source_right $x

# Tap rings. The n-well ring's bottom side runs under the sources' gate
# tracks, since no p-diffusion may lie 15 um or more from an n-tap (LU.3).
set nmos_left [expr {$left - 1.2}]
set nmos_right [expr {max($pair_right, $sink_right) + 1.2}]
set nmos_bottom [expr {[dict get $rows pair low] - 0.8}]
set nmos_top [expr {[dict get $rows sink high] + 0.8}]
set pmos_left $nmos_left
set pmos_right [expr {$source_right + 1.2}]
set pmos_bottom [expr {[dict get $rows source low] - 0.8}]
set pmos_top [expr {[dict get $rows source high] + 0.8}]
set sides {viagl 100 viagr 100}
foreach {name left_x bottom_y right_x top_y parameters} [list \
    luzcs_buffer_substrate_ring $nmos_left $nmos_bottom $nmos_right $nmos_top \
        {plus_diff_type psd plus_contact_type psc sub_type psub} \
    luzcs_buffer_well_ring $pmos_left $pmos_bottom $pmos_right $pmos_top \
        {plus_diff_type nsd plus_contact_type nsc sub_type nwell}] {
    load $name -silent
    box values 0 0 0 0
    sky130::guard_ring [expr {$right_x - $left_x}] [expr {$top_y - $bottom_y}] \
        [dict merge $sky130::ruleset {full_metal 1} $sides $parameters]
    load luzcs_buffer
    box values 0 0 0 0
    getcell $name 0 child 0 0 parent [expr {($left_x + $right_x) / 2}]um [expr {($bottom_y + $top_y) / 2}]um
}
rect nwell [expr {$pmos_left - 0.2}] [expr {$pmos_bottom - 0.2}] [expr {$pmos_right + 0.2}] [expr {$pmos_top + 0.2}]

# Rails reach the rings, the cascodes' on the left side only
foreach {row ring_sides} [list pair [list $nmos_left $nmos_right] sink [list $nmos_left $nmos_right] \
        cascode [list $pmos_left] source [list $pmos_left $pmos_right]] {
    set rail [dict get $rows $row rail]
    foreach side {down up} {
        set y [track $row $side $rail]
        foreach ring_x $ring_sides {
            tap $rail $ring_x $y
        }
    }
}

# Cell edges
set bottom_edge [expr {$nmos_bottom - 1.5}]
set top_edge [expr {$pmos_top + 1.5}]
set left_edge [expr {$nmos_left - 1.5}]

# Risers between rows
set x 3.0
foreach net {bias_n cascode_n cascode_p fold1 fold2 stage1 mirror} {
    riser $net $x
    set x [expr {$x + 1.0}]
}
riser IBIAS 1.5 -1e9 1e9 $bottom_edge
riser VDD [expr {$source_right - 2.0}] [track source up VDD] 1e9 $top_edge
riser VSS 0.0 -1e9 [track pair down VSS] $bottom_edge

# Output riser to the capacitor's bottom plate
set out_x [expr {$nmos_right + 1.2}]
riser OUT $out_x

# Nulling resistor
load luzcs_buffer_resistor -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    {w 1.41 l 4 guard 0}]
load luzcs_buffer
set resistor_y 5.0
box values 0 0 0 0
getcell luzcs_buffer_resistor 0 child 0 0 parent ${resistor_x}um ${resistor_y}um
set y [track pair down stage1]
rect m1 [expr {$resistor_x - 0.15}] $y [expr {$resistor_x + 0.15}] [expr {$resistor_y - 3.0}]
tap stage1 $resistor_x $y
set miller_y [expr {$resistor_y + 3.0}]
via via1 $resistor_x $miller_y
via via2 $resistor_x $miller_y
via via3 $resistor_x $miller_y
rect m3 [expr {$resistor_x - 0.3}] [expr {$miller_y - 0.3}] [expr {$resistor_x + 0.3}] [expr {$miller_y + 0.3}]

# Miller capacitor. Its bottom plate reaches 12.93 um either side of the
# generator's centre; the top plate's metal4 starts 12.535 um left of it.
load luzcs_buffer_miller -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 24 l 24}]
load luzcs_buffer
set cap_x [expr {$out_x + 0.2 + 12.93}]
set cap_y [expr {$nmos_bottom + 12.2}]
box values 0 0 0 0
getcell luzcs_buffer_miller 0 child 0 0 parent ${cap_x}um ${cap_y}um
set y [track pair up OUT]
rect m3 [expr {$out_x - 0.2}] [expr {$y - 2.0}] [expr {$cap_x - 12.9}] [expr {$y + 0.2}]
rect m4 [expr {$resistor_x - 0.3}] [expr {$miller_y - 0.3}] [expr {$cap_x - 10.0}] [expr {$miller_y + 0.3}]
set right_edge [expr {max($cap_x + 12.93, $pmos_right) + 1.0}]
rect m3 [expr {$cap_x + 12.5}] [expr {$cap_y - 0.5}] $right_edge [expr {$cap_y + 0.5}]

# Inputs at the left edge
foreach net {INP INN} {
    set y [track pair down $net]
    tap $net [expr {$left_edge + 0.3}] $y via2
    rect m3 $left_edge [expr {$y - 0.2}] [expr {$left_edge + 0.8}] [expr {$y + 0.2}]
}

# Metal2 tracks
dict for {key xs} $taps {
    lassign $key net y
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# Power-down switches in the free space above the Miller capacitor: the OUT
# pull-down beside the substrate ring, the load-gate pull-up under the n-well
# ring, whose n-well reaches down over it and whose source reaches the VDD
# rail's track across the ring. EN and ENB come up on metal2 from
# the bottom edge right of the capacitor.
set enb_x [expr {$right_edge - 4.6}]
set en_x [expr {$right_edge - 2.6}]
set enb_y 21.6
set en_y 24.8
set pull_down [unit_cell n 1 0.5 1]
set pull_up [unit_cell p 1 0.5 1]
load luzcs_buffer -silent

set x 40.0
set base 23.0
getcell $pull_down 0 child 0 0 parent ${x}um [expr {$base + 0.5 - [dict get $diffusion_centre n]}]um
set vss_strip [expr {$x - 0.395}]
set out_strip [expr {$x + 0.395}]
set pad [expr {$base - [dict get $pad_below n]}]
rect m1 [expr {$vss_strip - 0.115}] [expr {$base + 0.9}] [expr {$vss_strip + 0.115}] 25.35
rect m1 $nmos_right 25.05 [expr {$vss_strip + 0.115}] 25.35
rect m1 [expr {$out_strip - 0.115}] [expr {$base + 0.9}] [expr {$out_strip + 0.115}] 26.2
via via1 $out_strip 26.2
via via2 $out_strip 26.2
rect m3 [expr {$out_x - 0.2}] 26.0 [expr {$out_strip + 0.2}] 26.4
rect m1 [expr {$x - 0.15}] $enb_y [expr {$x + 0.15}] $pad
via via1 $x $enb_y
rect m2 [expr {$x - 0.2}] [expr {$enb_y - 0.2}] [expr {$enb_x + 0.2}] [expr {$enb_y + 0.2}]

set x 46.0
set base 26.0
getcell $pull_up 0 child 0 0 parent ${x}um [expr {$base + 0.5 - [dict get $diffusion_centre p]}]um
set vdd_strip [expr {$x - 0.395}]
set ibias_strip [expr {$x + 0.395}]
set pad [expr {$base - [dict get $pad_below p]}]
rect nwell [expr {$x - 1.0}] [expr {$pad - 0.6}] [expr {$x + 1.0}] $pmos_bottom
set y [track source down VDD]
rect m1 [expr {$vdd_strip - 0.115}] [expr {$base + 0.9}] [expr {$vdd_strip + 0.115}] $y
via via1 $vdd_strip $y
set y [expr {$base + 1.9}]
rect m1 [expr {$ibias_strip - 0.115}] [expr {$base + 0.9}] [expr {$ibias_strip + 0.115}] $y
via via1 $ibias_strip $y
via via2 $ibias_strip $y
set track [track source down IBIAS]
rect m3 [expr {$ibias_strip - 0.2}] [expr {$y - 0.2}] [expr {$ibias_strip + 0.2}] [expr {$track + 0.2}]
via via2 $ibias_strip $track
rect m1 [expr {$x - 0.15}] $en_y [expr {$x + 0.15}] $pad
via via1 $x $en_y
rect m2 [expr {$x - 0.2}] [expr {$en_y - 0.2}] [expr {$en_x + 0.2}] [expr {$en_y + 0.2}]

foreach {net x y} [list ENB $enb_x $enb_y EN $en_x $en_y] {
    rect m2 [expr {$x - 0.2}] [expr {$bottom_edge + 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x [expr {$bottom_edge + 0.4}]
    rect m3 [expr {$x - 0.2}] $bottom_edge [expr {$x + 0.2}] [expr {$bottom_edge + 0.7}]
}

# Ports, in the order of the schematic, on metal3 at the edges
set vdd_x [expr {$source_right - 2.0}]
label_port VDD 1 m3 [expr {$vdd_x - 0.2}] [expr {$top_edge - 0.4}] [expr {$vdd_x + 0.2}] $top_edge
label_port VSS 2 m3 -0.2 $bottom_edge 0.2 [expr {$bottom_edge + 0.4}]
set y [track pair down INP]
label_port INP 3 m3 $left_edge [expr {$y - 0.2}] [expr {$left_edge + 0.4}] [expr {$y + 0.2}]
set y [track pair down INN]
label_port INN 4 m3 $left_edge [expr {$y - 0.2}] [expr {$left_edge + 0.4}] [expr {$y + 0.2}]
label_port OUT 5 m3 [expr {$right_edge - 0.4}] [expr {$cap_y - 0.5}] $right_edge [expr {$cap_y + 0.5}]
label_port IBIAS 6 m3 1.3 $bottom_edge 1.7 [expr {$bottom_edge + 0.4}]
label_port EN 7 m3 [expr {$en_x - 0.2}] $bottom_edge [expr {$en_x + 0.2}] [expr {$bottom_edge + 0.4}]
label_port ENB 8 m3 [expr {$enb_x - 0.2}] $bottom_edge [expr {$enb_x + 0.2}] [expr {$bottom_edge + 0.4}]

# Checks, then the GDS
select top cell
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    puts [drc listall why]
    fail "$errors Magic DRC errors"
}
gds write build/layout/luzcs_buffer.gds

} message]} {
    fail $message
}
quit -noprompt
