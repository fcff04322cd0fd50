# LUZCS OTA layout, drawn by Magic into build/layout/luzcs_ota.gds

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

# The generators centre a unit on its bounding box. These are the positions of
# the gate centre (or the plate centre for the MIM) inside each unit, so that
# a unit is placed by its device and not by its box.
set centres {
    luzcs_ota_pair_finger {0 0.155}
    luzcs_ota_mirror_finger {0 -0.1775}
    luzcs_ota_follower {0 -0.155}
    luzcs_ota_damping_cap {-0.73 0}
}

proc place {cell x y {orientation 0}} {
    global centres
    lassign [expr {[dict exists $centres $cell] ? [dict get $centres $cell] : {0 0}}] dx dy
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [expr {$x - $dx}]um [expr {$y - $dy}]um
}

proc label_port {name index layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

proc unit {name draw parameters} {
    load $name
    box values 0 0 0 0
    sky130::${draw}_draw [dict merge [sky130::${draw}_defaults] $parameters]
}

proc ring {name width height parameters} {
    load $name
    box values 0 0 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset {full_metal 1} $parameters]
}

proc fail {message} {
    puts stderr "luzcs_ota: $message"
    exit 1
}

if {[catch {

# Unit cells from the kit's generators. Pair fingers are half of each
# 4.64/3.5 device, gate contact below.
set pair_width 2.32
set pair_length 3.5
unit luzcs_ota_pair_finger sky130_fd_pr__nfet_01v8 [list w $pair_width l $pair_length nf 1 guard 0 topc 0 botc 1]

# Mirror fingers are half of each 8/2 device. Half-width gate contacts leave
# room for the source straps that pass beside them.
unit luzcs_ota_mirror_finger sky130_fd_pr__pfet_01v8 {w 4 l 2 nf 1 guard 0 topc 1 botc 0 polycov 50 viagate 50}
unit luzcs_ota_follower sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0 polycov 50 viagate 50}
unit luzcs_ota_damping_cap sky130_fd_pr__cap_mim_m3_1 {w 15.85 l 15.85}

# Tail capacitor, two units of one generator cell: CT1's bottom plate on OUT,
# CT2's on VSS
unit luzcs_ota_tail_cap sky130_fd_pr__cap_mim_m3_1 {w 24 l 27}

# Tap rings of the pair's and the follower's isolated p-wells, n-well ring
# round the mirror
ring luzcs_ota_pair_ring 31.0 6.0 {plus_diff_type psd plus_contact_type psc sub_type psub viagb 100}
ring luzcs_ota_follower_ring 4.4 6.6 {plus_diff_type psd plus_contact_type psc sub_type psub}
ring luzcs_ota_mirror_ring 31.0 6.8 {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagt 100}

load luzcs_ota

# Rows on a 5 um pitch, dummies at both ends. The right half is mirrored, so
# the two halves of each device sit symmetric about the row centre.
set pair_pattern {dummy M1 M2 M2 M1 dummy}
set mirror_pattern {dummy M3 M4 M4 M3 dummy}
set pitch 5.0
set pair_y 0.0
set mirror_y 6.2
set pair_gate [expr {$pair_y - $pair_width / 2 - 0.275}]
set mirror_gate [expr {$mirror_y + 2.32}]

# Strap heights
set tail_y 1.9
set x_y 2.7
set out_y 3.5
set sfb_y 9.3
set vdd_y 10.2
set inp_y -2.4
set inn_y -3.2
set ring_y -4.0
set vss_y -6.6
set drain_y [dict create M1 $x_y M2 $out_y M3 $x_y M4 $out_y]
set gate_y [dict create M1 $inp_y M2 $inn_y]

place luzcs_ota_pair_ring 12.5 -1.0
place luzcs_ota_mirror_ring 12.5 6.8

# Isolated p-wells of the pair and the follower in one deep n-well, split by
# an n-well strip. The pair's body is on TAIL, so that the body effect does
# not raise Vgs at the trough of the input. The follower's is on SFB: with its
# body on the substrate, X had to swing about 1.18 times a VDD ripple, and the
# damping capacitor to VDD then unbalanced the mirror at 2 MHz. The n-well
# ring merges with the mirror's n-well, whose taps hold it at VDD.
lassign {-4.6 -5.6 36.8 3.6} left bottom right top
set split 29.8
rect dnwell $left $bottom $right $top
rect nwell [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
rect pwell [expr {$left + 1.03}] [expr {$bottom + 1.03}] [expr {$split - 1.23}] [expr {$top - 1.03}]
rect pwell $split [expr {$bottom + 1.03}] [expr {$right - 1.03}] [expr {$top - 1.03}]

for {set i 0} {$i < 6} {incr i} {
    set c [expr {$i * $pitch}]
    set side [expr {$i < 3 ? 1 : -1}]
    set orientation [expr {$side > 0 ? 0 : "h"}]

    # Pair finger: drain outward, source toward the centre, gate strap down
    place luzcs_ota_pair_finger $c $pair_y $orientation
    set device [lindex $pair_pattern $i]
    set reach [expr {$pair_length / 2 + 0.145}]
    set drain [expr {$c - $side * $reach}]
    set source [expr {$c + $side * $reach}]
    if {$device eq "dummy"} {
        set half [expr {$pair_length / 2 + 0.26}]
        rect m1 [expr {$c - $half}] [expr {$pair_gate - 0.115}] [expr {$c + $half}] [expr {$pair_y - $pair_width / 2 + 0.1}]
        rect m1 [expr {$c - 0.15}] $ring_y [expr {$c + 0.15}] $pair_gate
    } else {
        set y [dict get $drain_y $device]
        rect m1 [expr {$drain - 0.115}] $pair_y [expr {$drain + 0.115}] $y
        via via1 $drain $y
        rect m1 [expr {$source - 0.115}] $pair_y [expr {$source + 0.115}] $tail_y
        via via1 $source $tail_y
        set y [dict get $gate_y $device]
        rect m1 [expr {$c - 0.15}] $y [expr {$c + 0.15}] $pair_gate
        via via1 $c $y
    }

    # Mirror finger above it, same orientation: drain strap down, source up
    place luzcs_ota_mirror_finger $c $mirror_y $orientation
    set device [lindex $mirror_pattern $i]
    set drain [expr {$c - $side * 1.145}]
    set source [expr {$c + $side * 1.145}]
    if {$device eq "dummy"} {
        rect m1 [expr {$c - 1.26}] [expr {$mirror_y + 1.9}] [expr {$c + 1.26}] [expr {$mirror_gate + 0.115}]
        rect m1 [expr {$c - 0.15}] $mirror_gate [expr {$c + 0.15}] $vdd_y
    } else {
        set y [dict get $drain_y $device]
        rect m1 [expr {$drain - 0.115}] $y [expr {$drain + 0.115}] $mirror_y
        via via1 $drain $y
        rect m1 [expr {$source - 0.115}] $mirror_y [expr {$source + 0.115}] $vdd_y
        rect m1 [expr {$c - 0.15}] $mirror_gate [expr {$c + 0.15}] $sfb_y
        via via1 $c $sfb_y
    }
}

# Follower beside the rows in its own p-well, its tap ring tied to the source:
# drain west on VDD, source east on SFB, gate contact up to X
set follower_x 33.0
set follower_y -0.8
place luzcs_ota_follower $follower_x $follower_y
place luzcs_ota_follower_ring $follower_x -1.0
rect li [expr {$follower_x + 0.56}] [expr {$follower_y - 1.6}] [expr {$follower_x + 2.285}] [expr {$follower_y - 1.3}]
set drain [expr {$follower_x - 0.645}]
set source [expr {$follower_x + 0.645}]
rect m1 [expr {$drain - 0.115}] [expr {$follower_y + 1.8}] [expr {$drain + 0.115}] $vdd_y
rect m1 [expr {$source - 0.115}] [expr {$follower_y + 1.8}] [expr {$source + 0.115}] $sfb_y
via via1 $source $sfb_y
rect m1 [expr {$follower_x - 0.15}] [expr {$follower_y + 2.275}] [expr {$follower_x + 0.15}] $x_y
via via1 $follower_x $x_y

# Damping capacitor right of the follower, top plate on X, bottom plate on VDD
set cap_x 46.625
set cap_y 3.1
place luzcs_ota_damping_cap $cap_x $cap_y
set plate_left [expr {$cap_x - 8.125}]
# The X stack stays 2 um from the plate, since the MIM needs 1.34 um to any
# unrelated metal3 (capm.11)
set x_stack [expr {$plate_left - 2.0}]
via via2 $x_stack $x_y
via via3 $x_stack $x_y
rect m3 [expr {$x_stack - 0.35}] [expr {$x_y - 0.35}] [expr {$x_stack + 0.35}] [expr {$x_y + 0.35}]
rect m4 [expr {$x_stack - 0.3}] [expr {$x_y - 0.3}] [expr {$cap_x - 6.0}] [expr {$x_y + 0.3}]
set vdd_stack [expr {$plate_left - 0.5}]
via via1 $vdd_stack $vdd_y
via via2 $vdd_stack $vdd_y
rect m3 [expr {$vdd_stack - 0.2}] [expr {$vdd_y - 0.2}] [expr {$plate_left + 0.5}] [expr {$vdd_y + 0.2}]

# Tail capacitor beyond the damping capacitor, turned so that its units run
# along the OTA and its bottom-plate contacts lie on the VDD side: CT1 west,
# CT2 east. The kit's extraction charges the metal4 on a top plate to the
# metal3 below, so it over-counts about 0.05 pF a unit between TAIL and the
# unit's bottom-plate net.
set tail_cap_x 87.0
set tail_cap_y 4.83
set tail_unit_pitch 28.6
set ct1_x [expr {$tail_cap_x - $tail_unit_pitch / 2}]
set ct2_x [expr {$tail_cap_x + $tail_unit_pitch / 2}]
place luzcs_ota_tail_cap $ct1_x $tail_cap_y 270
place luzcs_ota_tail_cap $ct2_x $tail_cap_y 270
set tail_cap_left [expr {$tail_cap_x - 28.0}]
set tail_cap_right [expr {$tail_cap_x + 28.0}]
set tail_cap_bottom [expr {$tail_cap_y - 12.93}]
set tail_cap_top [expr {$tail_cap_y + 12.93}]

# Top plates joined on metal4 across the gap between the units
rect m4 [expr {$tail_cap_x - 1.5}] [expr {$tail_cap_y - 1.0}] [expr {$tail_cap_x + 1.5}] [expr {$tail_cap_y + 1.0}]

# TAIL to the top plates: metal3 under the VSS rail, clear of the buses'
# span that the top cell straps, then metal4 onto the first plate
set tail_route_y -7.6
set tail_drop [expr {4 * $pitch + 2.0}]
set tail_stack [expr {$tail_cap_left - 1.4}]
via via2 $tail_drop $tail_y
rect m3 [expr {$tail_drop - 0.2}] [expr {$tail_route_y - 0.2}] [expr {$tail_drop + 0.2}] [expr {$tail_y + 0.2}]
rect m3 [expr {$tail_drop - 0.2}] [expr {$tail_route_y - 0.2}] [expr {$tail_stack + 0.2}] [expr {$tail_route_y + 0.2}]
via via3 $tail_stack $tail_route_y
rect m4 [expr {$tail_stack - 0.3}] [expr {$tail_route_y - 0.3}] [expr {$tail_cap_left + 2.0}] [expr {$tail_route_y + 0.3}]

# VSS to CT2's bottom plate: the rail runs on under both units and rises to
# a metal3 tab on CT2
set vss_end [expr {$tail_cap_right + 1.2}]
via via1 $vss_end $vss_y
via via2 $vss_end $vss_y
rect m3 [expr {$tail_cap_right - 2.0}] [expr {$vss_y - 0.4}] [expr {$vss_end + 0.4}] [expr {$tail_cap_bottom + 2.0}]

# OUT to CT1's bottom plate: the OUT bus runs on east on metal2 under the
# top cell's supply straps, rises on metal3 beside the follower and meets
# CT1's plate at its north-west corner
set out_riser 32.0
set out_top [expr {$tail_cap_top - 0.46}]
rect m2 [expr {4 * $pitch + 2.3}] [expr {$out_y - 0.2}] [expr {$out_riser + 0.2}] [expr {$out_y + 0.2}]
via via2 $out_riser $out_y
rect m3 [expr {$out_riser - 0.2}] [expr {$out_y - 0.2}] [expr {$out_riser + 0.2}] [expr {$out_top + 0.2}]
rect m3 [expr {$out_riser - 0.2}] [expr {$out_top - 0.2}] [expr {$tail_cap_left + 2.0}] [expr {$out_top + 0.2}]

# Buses and rails. The p-well ring reaches TAIL up its west side.
rect m1 -2.95 $ring_y -2.65 [expr {$tail_y + 0.2}]
via via1 -2.8 $tail_y
rect m2 -3.0 [expr {$tail_y - 0.2}] [expr {4 * $pitch + 2.3}] [expr {$tail_y + 0.2}]
rect m2 [expr {$pitch - 2.3}] [expr {$x_y - 0.2}] [expr {$x_stack + 0.2}] [expr {$x_y + 0.2}]
rect m2 [expr {$pitch - 2.3}] [expr {$out_y - 0.2}] [expr {4 * $pitch + 2.3}] [expr {$out_y + 0.2}]
rect m2 [expr {$pitch - 0.3}] [expr {$inp_y - 0.2}] [expr {4 * $pitch + 0.3}] [expr {$inp_y + 0.2}]
rect m2 [expr {$pitch - 0.3}] [expr {$inn_y - 0.2}] [expr {4 * $pitch + 0.3}] [expr {$inn_y + 0.2}]
rect m2 [expr {$pitch - 0.3}] [expr {$sfb_y - 0.2}] [expr {$source + 0.2}] [expr {$sfb_y + 0.2}]
rect m1 -3.2 [expr {$vdd_y - 0.2}] [expr {$vdd_stack + 0.2}] [expr {$vdd_y + 0.2}]
rect m1 -3.2 [expr {$vss_y - 0.2}] [expr {$vss_end + 0.4}] [expr {$vss_y + 0.2}]

# Substrate tap under the VSS rail, below the deep n-well
box values 32.75um ${vss_y}um 32.75um ${vss_y}um
sky130::draw_contact 4.5 0 0.12 0.08 0.17 psd psc li horz
box values 30.5um [expr {$vss_y - 0.085}]um 35.0um [expr {$vss_y + 0.085}]um
sky130::mcon_draw

# Ports, in the order of the schematic
label_port VDD 1 m1 0.0 $vdd_y
label_port VSS 2 m1 0.0 $vss_y
label_port INP 3 m2 [expr {2.5 * $pitch}] $inp_y
label_port INN 4 m2 [expr {2.5 * $pitch}] $inn_y
label_port OUT 5 m2 [expr {2.5 * $pitch}] $out_y
label_port TAIL 6 m2 [expr {2.5 * $pitch}] $tail_y
label_port SFB 7 m2 [expr {2.5 * $pitch}] $sfb_y

# Checks, then the GDS
select top cell
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    puts [drc listall why]
    fail "$errors Magic DRC errors"
}
gds write build/layout/luzcs_ota.gds

} message]} {
    fail $message
}
quit -noprompt
