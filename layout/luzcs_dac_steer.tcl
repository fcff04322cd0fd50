# LUZCS trim DAC steering, drawn below the unit mirror array in the array's x frame

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14} $kind]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc label_port {name index layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

proc fail {message} {
    puts stderr "luzcs_dac_steer: $message"
    exit 1
}

# Rows and channels, in um. The top edge is y = 0, where the array's straps end.
set top_slot -0.7
set slot_pitch 0.56
set row_bottom -16.4
set gate_slot -17.3
set rail_y -21.5
set bottom -22.4
set left_edge -13.3
set right_edge 162.5
set gap 0.8

# Straps of the array, with the top-channel slot of each net
set straps {
    IREF -3.3 DREF -4.1 D1_BASE -4.9 D1_B5 -5.7 D1_B4 -6.5 D1_B3 -7.3 D1_B2 -8.1 D1_B1 -8.9
    D1_B0 -9.7 DSF1 -10.5 DBIAS -11.3
    D2_BASE 153.3 D2_B5 154.1 D2_B4 154.9 D2_B3 155.7 D2_B2 156.5 D2_B1 157.3 D2_B0 158.1
    DSF2 158.9 DBUF 159.7 DREP 160.5
}
# Edge pins take every other slot, for their metal3 landings
set slots {
    TAIL1 0 IREF 1 SF1 2 DREF 3 D1_BASE 4 D1_B5 5 D1_B4 6 D1_B3 7 D1_B2 8 D1_B1 9 D1_B0 10
    DSF1 11 DBIAS 12
    TAIL2 0 D2_BASE 1 SF2 2 D2_B5 3 IBUF 4 D2_B4 5 D2_B3 6 D2_B2 7 D2_B1 8 D2_B0 9
    DSF2 10 DBUF 11 DREP 12
}
set gates {VCASC VCASC5 VCASC4 VCASC3 VCASC2 VCASC1 VCASC0}

proc slot_y {net} {
    global slots top_slot slot_pitch
    return [expr {$top_slot - $slot_pitch * [dict get $slots $net]}]
}

proc gate_y {net} {
    global gates gate_slot slot_pitch
    return [expr {$gate_slot - $slot_pitch * [lsearch $gates $net]}]
}

# Cascode rows: name, W per finger, L, fingers, even-strip net, odd-strip net, gate.
# Each tail's row runs under its own straps, bits mirrored about the middle.
set left_row {
    MCSF1 6 1 2 DSF1 SF1 VCASC
    MC1_B0 2 1 1 D1_B0 TAIL1 VCASC0
    MC1_B1 4 1 1 D1_B1 TAIL1 VCASC1
    MC1_B2 8 1 1 D1_B2 TAIL1 VCASC2
    MC1_B3 8 1 2 D1_B3 TAIL1 VCASC3
    MC1_B4 8 1 4 D1_B4 TAIL1 VCASC4
    MC1_B5 8 1 8 D1_B5 TAIL1 VCASC5
    MC1_BASE 8 1 4 D1_BASE TAIL1 VCASC
    MCREF 8 1 16 DREF IREF VCASC
    MNSTART 0.42 2 1 IREF DREF IREF
}
set right_row {
    MNCASC 2.75 4 1 VCASC DREP VCASC
    MCBUF 8 1 8 DBUF IBUF VCASC
    MC2_BASE 8 1 4 D2_BASE TAIL2 VCASC
    MC2_B5 8 1 8 D2_B5 TAIL2 VCASC5
    MC2_B4 8 1 4 D2_B4 TAIL2 VCASC4
    MC2_B3 8 1 2 D2_B3 TAIL2 VCASC3
    MC2_B2 8 1 1 D2_B2 TAIL2 VCASC2
    MC2_B1 4 1 1 D2_B1 TAIL2 VCASC1
    MC2_B0 2 1 1 D2_B0 TAIL2 VCASC0
    MCSF2 6 1 2 DSF2 SF2 VCASC
}

# One subcell a device size, drawn by the kit's generator
proc device_cell {type w l nf gate_side} {
    set name luzcs_dac_steer_[string index $type 0]_[string map {. p} "${w}_${l}_$nf"]_$gate_side
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set contacts [expr {$gate_side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        sky130::sky130_fd_pr__${type}_01v8_draw [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf $nf guard 0] $contacts]
    }
    return $name
}

# Places a device by its diffusion edge on the gate side and returns the strip
# x positions, the diffusion's far edge and the gate pad's span. The generator
# centres a device on its box, so the diffusion sits 0.155 um (nfet) or 0.18 um
# (pfet) off the origin, away from the gate contact.
proc place {type w l nf x edge {gate_side bottom}} {
    global cell
    set shift [expr {$type eq "p" ? 0.18 : 0.155}]
    set name [device_cell [expr {$type eq "p" ? "pfet" : "nfet"}] $w $l $nf $gate_side]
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
    load $cell
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set half_pad [expr {max($l - 0.04, 0.29) / 2.0}]
    return [list $strips $far $pad $half_pad]
}

# Strip of metal1 from the diffusion to a rail, or to a channel track with its via
proc strap {x from to} {
    rect m1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
}

proc riser {x from to} {
    strap $x $from $to
    via via1 $x $to
}

if {[catch {

set cell luzcs_dac_steer
load $cell

# Via positions on each horizontal track
set taps [dict create]

# Cascode rows
proc draw_row {devices x} {
    global row_bottom gap taps slots gates
    foreach {device w l nf even odd gate} $devices {
        set half [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]
        set x [expr {$x + $half}]
        lassign [place n $w $l $nf $x $row_bottom] strips far pad half_pad
        lassign $pad pad_low pad_high
        set index 0
        foreach strip $strips {
            set net [expr {$index % 2 ? $odd : $even}]
            incr index
            if {![dict exists $slots $net]} {
                continue
            }
            riser $strip [expr {$far - 0.1}] [slot_y $net]
            dict lappend taps $net $strip
        }
        # Gate pads joined, then down to the gate channel
        set first [expr {[lindex $strips 0] + $l / 2.0 + 0.145}]
        set last [expr {[lindex $strips end] - $l / 2.0 - 0.145}]
        rect m1 [expr {$first - $half_pad}] $pad_low [expr {$last + $half_pad}] $pad_high
        if {$gate eq $even} {
            # Diode: the gate pad meets the first strip
            set strip [lindex $strips 0]
            rect m1 [expr {$strip - 0.115}] $pad_low [expr {$first - $half_pad + 0.01}] $pad_high
            rect m1 [expr {$strip - 0.115}] $pad_low [expr {$strip + 0.115}] $row_bottom
        }
        if {$gate in $gates} {
            rect m1 [expr {$x - 0.15}] [gate_y $gate] [expr {$x + 0.15}] $pad_high
            via via1 $x [gate_y $gate]
            dict lappend taps gate:$gate $x
        }
        set x [expr {$x + $half + $gap}]
    }
    return $x
}

set left_end [draw_row $left_row -12.8]
set width 0.0
foreach {device w l nf even odd gate} $right_row {
    set width [expr {$width + $nf * ($l + 0.29) + 0.29 + $gap}]
}
set right_start [expr {$right_edge - 0.5 - $width + $gap}]
draw_row $right_row $right_start

# Code logic and cascode bias between the rows
set middle [expr {$left_end + 1.0}]
set pfet_bottom -10.0
set nfet_top -12.3
set trim_slot -11.0
set trim_n_slot -11.56
set vdd_y -0.85
set bias_slot [expr {$top_slot - $slot_pitch * 11}]

# Bias pair: MPBIAS a diode on DBIAS, MPCASC drives VCASC
set bias_x [expr {$middle + 1.5}]
lassign [place p 2 2 1 $bias_x $pfet_bottom] strips far pad
lassign $strips source drain
lassign $pad pad_low pad_high
strap $source $far $vdd_y
riser $drain $far [slot_y DBIAS]
dict lappend taps DBIAS $drain
rect m1 [expr {$drain - 0.115}] $pad_low [expr {$drain + 0.115}] $pfet_bottom
rect m1 [expr {$bias_x + 0.9}] $pad_low $drain $pad_high
rect m1 [expr {$bias_x - 0.15}] $trim_slot [expr {$bias_x + 0.15}] $pad_high
via via1 $bias_x $trim_slot

set casc_x [expr {$bias_x + 3.0}]
lassign [place p 2 2 1 $casc_x $pfet_bottom] strips far pad
lassign $strips source drain
lassign $pad pad_low pad_high
strap $source $far $vdd_y
riser $drain $far $bias_slot
rect m1 [expr {$casc_x - 0.15}] $trim_slot [expr {$casc_x + 0.15}] $pad_high
via via1 $casc_x $trim_slot
rect m2 [expr {$bias_x - 0.3}] [expr {$trim_slot - 0.19}] [expr {$casc_x + 0.3}] [expr {$trim_slot + 0.19}]

# VCASC down to the gate channel on metal3. Its track shares slot 11 with DSF1,
# whose track ends in the left row.
set vcasc_x [expr {$casc_x + 1.8}]
rect m2 [expr {$drain - 0.25}] [expr {$bias_slot - 0.19}] [expr {$vcasc_x + 0.3}] [expr {$bias_slot + 0.19}]
via via2 $vcasc_x $bias_slot
via via2 $vcasc_x [gate_y VCASC]
rect m3 [expr {$vcasc_x - 0.15}] [gate_y VCASC] [expr {$vcasc_x + 0.15}] $bias_slot
dict lappend taps gate:VCASC $vcasc_x

# One slice a bit, TRIM5 on the left: inverter, pass switch from VCASC, pull-down
set slice_pitch 4.8
set trim_x {}
for {set bit 5} {$bit >= 0} {incr bit -1} {
    set base [expr {$vcasc_x + 1.2 + (5 - $bit) * $slice_pitch}]
    lappend trim_x $base
    set centre [expr {$base + 1.2}]
    set turn [expr {$centre + 0.55}]

    # Inverter, gates joined across the channel
    lassign [place p 0.42 0.15 1 $centre $pfet_bottom] strips far pad
    lassign $strips source drain
    strap $source $far $vdd_y
    rect m1 [expr {$drain - 0.115}] [expr {$far - 0.1}] [expr {$drain + 0.115}] -9.0
    rect m1 [expr {$drain - 0.115}] -9.13 $turn -8.87
    stack $turn -9.0
    set upper [lindex $pad 1]
    lassign [place n 0.42 0.15 1 $centre $nfet_top top] strips far pad
    lassign $strips source drain
    rect m1 [expr {$centre - 0.145}] [lindex $pad 0] [expr {$centre + 0.145}] $upper
    via via1 $centre $trim_slot
    rect m1 [expr {$source - 0.115}] $rail_y [expr {$source + 0.115}] [expr {$far + 0.1}]
    rect m1 [expr {$drain - 0.115}] -13.3 [expr {$drain + 0.115}] [expr {$far + 0.1}]
    rect m1 [expr {$drain - 0.115}] -13.43 $turn -13.17
    stack $turn -13.3
    rect m3 [expr {$turn - 0.15}] -13.3 [expr {$turn + 0.15}] -9.0

    # Pass switch, VCASC to the bit's cascode gates
    set on_x [expr {$base + 2.6}]
    lassign [place n 0.42 0.5 1 $on_x $nfet_top top] strips far pad
    lassign $strips drain source
    riser $drain [expr {$far + 0.1}] [gate_y VCASC]
    riser $source [expr {$far + 0.1}] [gate_y VCASC$bit]
    rect m1 [expr {$on_x - 0.15}] [lindex $pad 0] [expr {$on_x + 0.15}] $trim_slot
    via via1 $on_x $trim_slot

    # Pull-down on the complement
    set off_x [expr {$base + 4.1}]
    lassign [place n 0.42 0.5 1 $off_x $nfet_top top] strips far pad
    lassign $strips drain source
    riser $drain [expr {$far + 0.1}] [gate_y VCASC$bit]
    rect m1 [expr {$source - 0.115}] $rail_y [expr {$source + 0.115}] [expr {$far + 0.1}]
    rect m1 [expr {$off_x - 0.15}] [lindex $pad 0] [expr {$off_x + 0.15}] $trim_n_slot
    via via1 $off_x $trim_n_slot

    # Channel tracks of the slice, and the TRIM pin's metal3 up to its track
    rect m2 [expr {$base - 0.3}] [expr {$trim_slot - 0.19}] [expr {$on_x + 0.3}] [expr {$trim_slot + 0.19}]
    via via2 $base $trim_slot
    rect m2 [expr {$turn - 0.3}] [expr {$trim_n_slot - 0.19}] [expr {$off_x + 0.3}] [expr {$trim_n_slot + 0.19}]
    via via2 $turn $trim_n_slot
    rect m3 [expr {$base - 0.2}] $bottom [expr {$base + 0.2}] $trim_slot
}
set middle_end [expr {$base + $slice_pitch + 0.6}]

# Power-down slice right of the VDD pin: the EN inverter as in a code slice,
# then the pull-downs on ENB of the gate line, DREP and VCASC
set en_x [expr {$middle_end + 1.2}]
set centre [expr {$en_x + 1.2}]
set turn [expr {$centre + 0.55}]
lassign [place p 0.42 0.15 1 $centre $pfet_bottom] strips far pad
lassign $strips source drain
strap $source $far $vdd_y
rect m1 [expr {$drain - 0.115}] [expr {$far - 0.1}] [expr {$drain + 0.115}] -9.0
rect m1 [expr {$drain - 0.115}] -9.13 $turn -8.87
stack $turn -9.0
set upper [lindex $pad 1]
lassign [place n 0.42 0.15 1 $centre $nfet_top top] strips far pad
lassign $strips source drain
rect m1 [expr {$centre - 0.145}] [lindex $pad 0] [expr {$centre + 0.145}] $upper
via via1 $centre $trim_slot
rect m1 [expr {$source - 0.115}] $rail_y [expr {$source + 0.115}] [expr {$far + 0.1}]
rect m1 [expr {$drain - 0.115}] -13.3 [expr {$drain + 0.115}] [expr {$far + 0.1}]
rect m1 [expr {$drain - 0.115}] -13.43 $turn -13.17
stack $turn -13.3
rect m2 [expr {$en_x - 0.3}] [expr {$trim_slot - 0.19}] [expr {$centre + 0.3}] [expr {$trim_slot + 0.19}]
via via2 $en_x $trim_slot
rect m3 [expr {$en_x - 0.2}] $bottom [expr {$en_x + 0.2}] $trim_slot

# ENB on metal3 down from the inverter and along to the right edge, under the
# gate channel's metal2
set enb_y -19.0
rect m3 [expr {$turn - 0.15}] [expr {$enb_y - 0.2}] [expr {$turn + 0.15}] -9.0
rect m3 [expr {$turn - 0.15}] [expr {$enb_y - 0.2}] $right_edge [expr {$enb_y + 0.2}]
via via2 $turn $trim_n_slot
set enb_taps [list $turn]

# Pull-downs: name, W, L, x, drain net. A drain to a top-channel track goes
# down to a via stack and up on metal3; VCASC's goes down to the gate channel.
set low_y -14.2
foreach {device w l x net} [list MNOFFREF 1 0.5 [expr {$en_x + 3.7}] IREF \
        MNOFFREP 0.42 0.5 [expr {$en_x + 5.7}] DREP MNOFFCASC 0.42 8 [expr {$en_x + 11.2}] VCASC] {
    lassign [place n $w $l 1 $x $nfet_top top] strips far pad
    lassign $strips drain source
    rect m1 [expr {$source - 0.115}] $rail_y [expr {$source + 0.115}] [expr {$far + 0.1}]
    rect m1 [expr {$x - 0.15}] [lindex $pad 0] [expr {$x + 0.15}] $trim_n_slot
    via via1 $x $trim_n_slot
    lappend enb_taps $x
    if {$net eq "VCASC"} {
        riser $drain [expr {$far + 0.1}] [gate_y VCASC]
        continue
    }
    strap $drain [expr {$far + 0.1}] $low_y
    stack $drain $low_y
    set y [expr {$net eq "IREF" ? -3.0 : [slot_y DREP]}]
    rect m3 [expr {$drain - 0.15}] $low_y [expr {$drain + 0.15}] $y
    via via2 $drain $y
    if {$net eq "DREP"} {
        dict lappend taps DREP $drain
    } else {
        # IREF's track ends short of the VDD pin's via stack and steps down
        # to y -3.0 on metal3 to pass it
        set step_x [expr {$middle_end - 1.0}]
        rect m2 [expr {$step_x - 0.3}] -3.19 [expr {$drain + 0.3}] -2.81
        via via2 $step_x -3.0
        via via2 $step_x [slot_y IREF]
        rect m3 [expr {$step_x - 0.15}] -3.0 [expr {$step_x + 0.15}] [slot_y IREF]
        dict lappend taps IREF $step_x
    }
}
set enb_taps [lsort -real $enb_taps]
rect m2 [expr {[lindex $enb_taps 0] - 0.3}] [expr {$trim_n_slot - 0.19}] \
    [expr {[lindex $enb_taps end] + 0.3}] [expr {$trim_n_slot + 0.19}]
set well_end [expr {$en_x + 2.0}]

# N-well of the p-devices, VDD rail over its tap
rect nwell [expr {$middle - 0.4}] -0.2 [expr {$well_end + 0.4}] -10.6
rect nsd $middle -0.61 [expr {$well_end + 0.2}] -1.09
rect nsc [expr {$middle + 0.2}] -0.935 [expr {$well_end}] -0.765
rect locali [expr {$middle + 0.12}] -1.015 [expr {$well_end + 0.08}] -0.685
rect mcon [expr {$middle + 0.2}] -0.935 [expr {$well_end}] -0.765
rect m1 $middle -0.61 [expr {$well_end + 0.2}] -1.09
stack $middle_end $vdd_y
rect m3 [expr {$middle_end - 0.2}] $bottom [expr {$middle_end + 0.2}] $vdd_y

# VSS rail over the substrate tap, full width
set rail_top [expr {$rail_y + 0.48}]
rect psd [expr {$left_edge + 0.2}] $rail_y [expr {$right_edge - 0.2}] $rail_top
rect psc [expr {$left_edge + 0.4}] [expr {$rail_y + 0.155}] [expr {$right_edge - 0.4}] [expr {$rail_y + 0.325}]
rect locali [expr {$left_edge + 0.32}] [expr {$rail_y + 0.075}] [expr {$right_edge - 0.32}] [expr {$rail_y + 0.405}]
rect mcon [expr {$left_edge + 0.4}] [expr {$rail_y + 0.155}] [expr {$right_edge - 0.4}] [expr {$rail_y + 0.325}]
rect m1 [expr {$left_edge + 0.2}] $rail_y [expr {$right_edge - 0.2}] $rail_top
set vss_x {0.0 150.0}
foreach x $vss_x {
    stack $x [expr {$rail_y + 0.24}]
    rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$rail_y + 0.4}]
}

# Gate channel, one track a cascode gate line
foreach net $gates {
    set xs [lsort -real [dict get $taps gate:$net]]
    set y [gate_y $net]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.19}]
}

# Top channel: each net's track from its strap or edge pin to its strips
set edge_pins {TAIL1 left SF1 left TAIL2 right SF2 right IBUF right}
foreach net [dict keys $slots] {
    set xs [dict get $taps $net]
    set y [slot_y $net]
    if {[dict exists $straps $net]} {
        set x [dict get $straps $net]
        lappend xs $x
        via via2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 0
    } else {
        set x [expr {[dict get $edge_pins $net] eq "left" ? $left_edge + 0.45 : $right_edge - 0.45}]
        lappend xs $x
        via via2 $x $y
        rect m3 [expr {$x - 0.45}] [expr {$y - 0.2}] [expr {$x + 0.45}] [expr {$y + 0.2}]
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.19}]
}

# IREF runs on down to the bottom edge for the macro's pin
set x [dict get $straps IREF]
rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] 0

# Ports, in the order of the schematic
label_port VDD 1 m3 [expr {$middle_end - 0.2}] $bottom [expr {$middle_end + 0.2}] [expr {$bottom + 0.4}]
foreach x $vss_x {
    label_port VSS 2 m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}]
}
set x [dict get $straps IREF]
label_port IREF 3 m3 [expr {$x - 0.2}] -0.4 [expr {$x + 0.2}] 0
set index 4
foreach bit {5 4 3 2 1 0} x $trim_x {
    label_port TRIM$bit $index m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}]
    incr index
}
foreach net {TAIL1 TAIL2 SF1 SF2 IBUF} {
    set y [slot_y $net]
    if {[dict get $edge_pins $net] eq "left"} {
        label_port $net $index m3 $left_edge [expr {$y - 0.2}] [expr {$left_edge + 0.4}] [expr {$y + 0.2}]
    } else {
        label_port $net $index m3 [expr {$right_edge - 0.4}] [expr {$y - 0.2}] $right_edge [expr {$y + 0.2}]
    }
    incr index
}
foreach net {DREF D1_BASE D1_B0 D1_B1 D1_B2 D1_B3 D1_B4 D1_B5 D2_BASE D2_B0 D2_B1 D2_B2 D2_B3 D2_B4 D2_B5
        DSF1 DSF2 DBUF DBIAS DREP} {
    set x [dict get $straps $net]
    label_port $net $index m3 [expr {$x - 0.2}] -0.4 [expr {$x + 0.2}] 0
    incr index
}
label_port EN $index m3 [expr {$en_x - 0.2}] $bottom [expr {$en_x + 0.2}] [expr {$bottom + 0.4}]
incr index
label_port ENB $index m3 [expr {$right_edge - 0.4}] [expr {$enb_y - 0.2}] $right_edge [expr {$enb_y + 0.2}]

# Checks, then the GDS
select top cell
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    puts [drc listall why]
    fail "$errors Magic DRC errors"
}
gds write build/layout/luzcs_dac_steer.gds

} message]} {
    fail $message
}
quit -noprompt
