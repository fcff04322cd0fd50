# LUZCS macro top cell, drawn by Magic into build/layout/luzcs_lpf.gds and .lef

proc fail {message} {
    puts stderr "luzcs_lpf: $message"
    exit 1
}

# Geometry, in um

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A via of the given kind centred on (x, y), with its contact repeated
# along a strap of the given length in x and y
proc via {kind x y {length_x 0} {length_y 0}} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    set half_x [expr {max($size, $length_x) / 2}]
    set half_y [expr {max($size, $length_y) / 2}]
    box values [expr {$x - $half_x}]um [expr {$y - $half_y}]um [expr {$x + $half_x}]um [expr {$y + $half_y}]um
    sky130::${kind}_draw
}

# Via stack from metal1 (or li) up to the named metal, with landing pads
proc stack {x y top {length_x 0} {length_y 0} {bottom m1}} {
    set kinds {via1 m2 via2 m3 via3 m4 via4 m5}
    if {$bottom eq "li"} {
        set kinds [list mcon m1 {*}$kinds]
    }
    foreach {kind metal} $kinds {
        via $kind $x $y $length_x $length_y
        if {$metal eq $top} {
            return
        }
    }
}

# Strap of the given width between two points on one axis
proc strap {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# A leaf placed by its own origin, named for the flat extraction
proc place {cell name x y orientation} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name index layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Substrate tap ring of the given centre-line size, in a cell of its own
proc tap_ring {name width height} {
    load $name
    box values 0 0 0 0
    sky130::guard_ring $width $height [dict merge $sky130::ruleset {full_metal 1} \
        {plus_diff_type psd plus_contact_type psc sub_type psub}]
    # The generator fills the ring with psub, which may not overlap the OTA's
    # deep n-well
    set half_width [expr {$width / 2 - 0.5}]
    set half_height [expr {$height / 2 - 0.5}]
    box values -${half_width}um -${half_height}um ${half_width}um ${half_height}um
    erase psub
    # and sets the cell's fixed bounding box, which would widen the macro's
    property FIXED_BBOX {}
}

if {[catch {

foreach cell {luzcs_caps luzcs_ota luzcs_dac_array luzcs_dac_steer luzcs_buffer} {
    gds read build/layout/$cell.gds
}

# Rings 1.5 um outside the OTA, turned upright, and the DAC array
tap_ring luzcs_lpf_ota_ring 21.0 125.0
tap_ring luzcs_lpf_array_ring 178.8 95.3

# Input pole, its resistor and its capacitor's two units: the fixed one on
# VSS and the one that the capacitor cell switches on BP
load luzcs_lpf_pole_resistor
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
    {w 0.69 l 24.8 guard 0}]
set pole_units {fixed {w 25 l 24} switched {w 25 l 17}}
dict for {part size} $pole_units {
    load luzcs_lpf_pole_$part
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $size]
}

load luzcs_lpf

# Floorplan
#
# The capacitor array sits in the middle with OTA1 on its left and OTA2 on
# its right, turned upright so that their metal2 buses run vertically and the
# top-level metal3 straps cross them. V1 leaves the array's north bus and VO
# its south bus, each on one metal4 route that splits to the two OTAs at equal
# lengths. The DAC array and its steering sit below. The supplies run as
# metal4 trunks on three sides, VDD outside and VSS inside, so that every pin
# can leave on metal3 beneath them.

set width 311.0
set trunk 3.0
set vdd_left 2.0
set vss_left 6.0
set vdd_right [expr {$width - 2.0 - $trunk}]
set vss_right [expr {$width - 6.0 - $trunk}]
set vss_bottom 2.0

# Caps: buses centred at x -0.73. The frame keeps the routes and the macro's
# height where units of 24.61 um put them; the array of 23.9 um units reaches
# 3 unit + 10.2 um up and down, with its bottom-plate sheet 6 um inside that.
set caps_x 157.2
set caps_y 226.03
set caps_unit 23.9
set caps_half [expr {3 * $caps_unit + 10.2}]
set bus_x [expr {$caps_x - 0.73}]
set caps_bottom [expr {$caps_y - 84.03}]
set caps_top [expr {$caps_y + 84.03}]
set height [expr {$caps_top + 10.0}]
set vdd_top [expr {$height - 2.0 - $trunk}]

# OTAs mirrored about the buses, OTA2 moved 2 um in from its mirror place so
# that the north edge of its tail capacitor, whose CT1 plate is on OUT,
# keeps the same 0.6 um from the VSS trunk as OTA1's. In OTA1 (turned 270)
# the buses sit at x = origin - local y, in OTA2 (turned 90v) at
# x = origin + local y.
set ota1_x 27.3
set ota2_x [expr {2 * $bus_x - $ota1_x - 2.0}]
set ota_y [expr {$caps_y - 35.03}]
set bus_y {SFB 9.3 OUT 3.5 TAIL 1.9 INP -2.4 INN -3.2 VDD 10.2 VSS -6.6}
proc ota_bus {ota net} {
    global ota1_x ota2_x bus_y
    set local [dict get $bus_y $net]
    expr {$ota == 1 ? $ota1_x - $local : $ota2_x + $local}
}

# Strap heights above the OTA origin, inside the buses' common span (4.7 to 20.3)
set strap_y [dict create \
    TAIL [expr {$ota_y + 6.0}] \
    SFB [expr {$ota_y + 8.0}] \
    VO [expr {$ota_y + 10.5}] \
    V1 [expr {$ota_y + 13.5}] \
    IN [expr {$ota_y + 17.5}]]
set vdd_stack_y [expr {$ota_y + 26.0}]
set vss_stack_y [expr {$ota_y + 30.0}]

# Metal4 columns of V1 and VO beside each OTA, towards the caps
set v1_column [list [expr {$ota1_x + 9.5}] [expr {$ota2_x - 9.5}]]
set vo_column [list [expr {$ota1_x + 12.0}] [expr {$ota2_x - 12.0}]]
set v1_route [expr {$caps_top + 2.5}]
set vo_route [expr {$caps_bottom - 3.0}]
set vss_route [expr {$caps_bottom - 7.0}]

# DAC array below the caps, in the steering's x frame
set array_x 29.3
set array_y [expr {$vss_route - 2.5 - 86.005}]

# Steering below the array's tap ring, in the array's x frame: bbox -13.3..162.5
# x -22.4..0, its array nets on metal3 stubs up to its top edge at the
# array's strap x
set steer_y [expr {$array_y - 10.0}]
set steer_bottom [expr {$steer_y - 22.4}]

# Buffer at the OUT side, right of the array: bbox -2.70..65.62 x -5.80..57.90
set buffer_x 230.4
set buffer_y 46.0
set buffer_left [expr {$buffer_x - 2.70}]
set buffer_right [expr {$buffer_x + 65.62}]
set buffer_bottom [expr {$buffer_y - 5.80}]
set buffer_top [expr {$buffer_y + 57.90}]

place luzcs_caps xcaps $caps_x $caps_y 0
place luzcs_ota xota1 $ota1_x $ota_y 270
place luzcs_ota xota2 $ota2_x $ota_y 90v
place luzcs_dac_array xarray $array_x $array_y 0
place luzcs_dac_steer xsteer $array_x $steer_y 0
place luzcs_buffer xbuffer $buffer_x $buffer_y 0

place luzcs_lpf_ota_ring xring1 [expr {$ota1_x - 2.21}] [expr {$ota_y + 56.0}] 0
place luzcs_lpf_ota_ring xring2 [expr {$ota2_x + 2.21}] [expr {$ota_y + 56.0}] 0
place luzcs_lpf_array_ring xring3 [expr {$array_x + 74.6}] [expr {$array_y + 39.84}] 0

# Supply trunks
rect m4 $vdd_left 8.0 [expr {$vdd_left + $trunk}] [expr {$vdd_top + $trunk}]
rect m4 $vdd_right 8.0 [expr {$vdd_right + $trunk}] [expr {$vdd_top + $trunk}]
rect m4 $vdd_left $vdd_top [expr {$vdd_right + $trunk}] [expr {$vdd_top + $trunk}]
rect m4 $vss_left $vss_bottom [expr {$vss_left + $trunk}] [expr {$vdd_top - 2.0}]
rect m4 $vss_right $vss_bottom [expr {$vss_right + $trunk}] [expr {$vdd_top - 2.0}]
rect m4 $vss_left $vss_bottom [expr {$vss_right + $trunk}] [expr {$vss_bottom + $trunk}]
rect m4 $vss_left [expr {$vss_route - 1.5}] [expr {$vss_right + $trunk}] [expr {$vss_route + 1.5}]

# OTA supplies. VDD reaches its trunk on metal3 under the VSS trunk, VSS on
# metal4 across the OTA below its damping capacitor.
foreach ota {1 2} {
    set vdd_x [ota_bus $ota VDD]
    set vss_x [ota_bus $ota VSS]
    stack $vdd_x $vdd_stack_y m4 0 1.0
    stack $vss_x $vss_stack_y m4 0 1.0
    if {$ota == 1} {
        strap m3 1.0 [expr {$vdd_left + 1.5}] $vdd_stack_y $vdd_x $vdd_stack_y
        via via3 [expr {$vdd_left + 1.5}] $vdd_stack_y 1.0 1.0
        strap m4 1.0 [expr {$vss_left + 1.5}] $vss_stack_y $vss_x $vss_stack_y
    } else {
        strap m3 1.0 $vdd_x $vdd_stack_y [expr {$vdd_right + 1.5}] $vdd_stack_y
        via via3 [expr {$vdd_right + 1.5}] $vdd_stack_y 1.0 1.0
        strap m4 1.0 $vss_x $vss_stack_y [expr {$vss_right + 1.5}] $vss_stack_y
    }
    set ring_x [expr {$ota == 1 ? $ota1_x - 12.71 : $ota2_x + 12.71}]
    stack $ring_x $vss_stack_y m4 0 1.0 li
}

# Caps bottom plates: metal3 plane, reached from the VSS route clear of the
# south bus
foreach offset {-80.0 80.0} {
    set x [expr {$caps_x + $offset}]
    strap m3 2.0 $x $vss_route $x [expr {$caps_y - $caps_half + 8.0}]
    via via3 $x $vss_route 1.0 1.0
}

# DAC array VSS: its metal1 strap at x -13.3 to -12.5
set x [expr {$array_x - 12.9}]
set y [expr {$array_y + 70.0}]
stack $x $y m4 0 2.0
rect m1 [expr {$array_x - 15.0}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
via mcon [expr {$array_x - 14.8}] $y 0 0.5
strap m4 0.8 $x $y $x $vss_route

# Array straps down to the steering's stubs, across the tap ring
set straps {-3.3 -4.1 -4.9 -5.7 -6.5 -7.3 -8.1 -8.9 -9.7 -10.5 -11.3
    153.3 154.1 154.9 155.7 156.5 157.3 158.1 158.9 159.7 160.5}
foreach x $straps {
    rect m3 [expr {$array_x + $x - 0.2}] [expr {$steer_y - 0.4}] [expr {$array_x + $x + 0.2}] [expr {$array_y - 6.0}]
}

# Tails and follower sinks: metal3 out of the steering's sides, metal2 up
# beside each OTA, metal3 into its buses
set steer_left [expr {$array_x - 13.3}]
set steer_right [expr {$array_x + 162.5}]
set tail_riser {1 13.2 2 0}
dict set tail_riser 2 [expr {2 * $bus_x - 13.2}]
set follower_riser {1 12.0 2 0}
dict set follower_riser 2 [expr {2 * $bus_x - 12.0}]
foreach ota {1 2} edge [list $steer_left $steer_right] {
    foreach {net risers dy} [list TAIL $tail_riser -0.7 SFB $follower_riser -1.82] {
        set x [dict get $risers $ota]
        set y0 [expr {$steer_y + $dy}]
        set y1 [dict get $strap_y $net]
        set bus [ota_bus $ota $net]
        strap m3 0.4 $edge $y0 $x $y0
        strap m2 0.4 $x $y0 $x $y1
        via via2 $x $y0
        via via2 $x $y1
        strap m3 0.4 $x $y1 $bus $y1
        via via2 $bus $y1
    }
}

# Steering supplies: VSS stubs down to the bottom trunk, VDD on metal2 to the
# west trunk under the TRIM and IREF pins
foreach x {0.0 150.0} {
    set x [expr {$array_x + $x}]
    strap m3 0.6 $x [expr {$vss_bottom + 1.5}] $x [expr {$steer_bottom + 0.5}]
    via via3 $x [expr {$vss_bottom + 1.5}] 0.6 1.0
}
set x [expr {$array_x + 88.6}]
set y [expr {$vss_bottom + $trunk + 4.0}]
strap m3 0.4 $x $y $x [expr {$steer_bottom + 0.5}]
via via2 $x $y
strap m2 0.6 [expr {$vdd_left + 8.0}] $y $x $y
via via2 [expr {$vdd_left + 8.0}] $y
strap m3 0.6 [expr {$vdd_left + 1.5}] $y [expr {$vdd_left + 8.0}] $y
via via3 [expr {$vdd_left + 1.5}] $y 1.0 0.6

# V1 from the north bus, VO from the south bus, each by a metal4 pad under
# the bus with via4s
set v1_pad [expr {$caps_y + $caps_half - 3.0}]
set vo_pad [expr {$caps_y - $caps_half + 3.0}]
foreach {pad route} [list $v1_pad $v1_route $vo_pad $vo_route] {
    rect m4 [expr {$bus_x - 4.0}] [expr {$pad - 2.0}] [expr {$bus_x + 4.0}] [expr {$pad + 2.0}]
    foreach dx {-2.0 2.0} {
        via via4 [expr {$bus_x + $dx}] $pad 1.6 1.6
    }
    strap m4 2.0 $bus_x $pad $bus_x $route
}
strap m4 1.0 [lindex $v1_column 0] $v1_route [lindex $v1_column 1] $v1_route
strap m4 1.0 [lindex $vo_column 0] $vo_route [lindex $vo_column 1] $vo_route

foreach ota {1 2} column_x [list [lindex $v1_column 0] [lindex $v1_column 1]] {
    set y [dict get $strap_y V1]
    strap m4 1.0 $column_x $y $column_x $v1_route
    via via3 $column_x $y 0 0
    set bus [ota_bus $ota [expr {$ota == 1 ? "OUT" : "INP"}]]
    strap m3 0.4 $column_x $y $bus $y
    via via2 $bus $y
}
foreach ota {1 2} column_x [list [lindex $vo_column 0] [lindex $vo_column 1]] {
    set y [dict get $strap_y VO]
    strap m4 1.0 $column_x $vo_route $column_x $y
    via via3 $column_x $y 0 0
    set bus [ota_bus $ota INN]
    set far [expr {$ota == 1 ? $bus : [ota_bus 2 OUT]}]
    strap m3 0.4 $column_x $y $far $y
    via via2 $bus $y
    if {$ota == 2} {
        via via2 $far $y
    }
}

# Buffer input: metal2 from OTA2's VO strap, round the buffer's north-west
# corner and down its west side
set tap [expr {$ota2_x - 8.7}]
set x [expr {$buffer_left - 3.5}]
set y [expr {$buffer_y - 1.5}]
set turn [expr {$buffer_top + 6.0}]
via via2 $tap [dict get $strap_y VO]
strap m2 0.4 $tap [dict get $strap_y VO] $tap $turn
strap m2 0.4 $tap $turn $x $turn
strap m2 0.4 $x $turn $x $y
via via2 $x $y
strap m3 0.4 $x $y $buffer_left $y

# Unity-gain feedback: OUT back to INN on metal4 over the top of the buffer
set out_y [expr {$buffer_y + 8.1}]
set inn_y [expr {$buffer_y - 2.7}]
set east [expr {$buffer_right + 1.5}]
set west [expr {$buffer_left - 1.5}]
set over [expr {$buffer_top + 2.0}]
via via3 $east $out_y 0 0
strap m4 0.6 $east $out_y $east $over
strap m4 0.6 $east $over $west $over
strap m4 0.6 $west $over $west $inn_y
via via3 $west $inn_y 0 0
strap m3 0.4 $west $inn_y $buffer_left $inn_y

# Bias from the steering: metal3 below the tails, metal2 up to the pin
set y [expr {$steer_y - 2.94}]
set x [expr {$buffer_x + 1.5}]
strap m3 0.4 $steer_right $y $x $y
via via2 $x $y
strap m2 0.4 $x $y $x [expr {$buffer_bottom - 0.8}]
via via2 $x [expr {$buffer_bottom - 0.8}]
strap m3 0.4 $x [expr {$buffer_bottom - 0.8}] $x [expr {$buffer_bottom + 0.2}]

# Power-down: EN from its pin on metal2 east below the steering and up to the
# buffer, ENB on metal3 out of the steering's east side and up on metal2.
# The buffer's EN and ENB pins sit 2.6 and 4.6 um in from its east edge.
set en_x [expr {$array_x + 89.8}]
set y 11.0
set x [expr {$buffer_right - 2.6}]
via via2 $en_x $y
strap m2 0.4 $en_x $y $x $y
strap m2 0.4 $x $y $x [expr {$buffer_bottom - 0.8}]
via via2 $x [expr {$buffer_bottom - 0.8}]
strap m3 0.4 $x [expr {$buffer_bottom - 0.8}] $x [expr {$buffer_bottom + 0.5}]
set y [expr {$steer_y - 19.0}]
set x [expr {$buffer_right - 4.6}]
strap m3 0.4 $steer_right $y $x $y
via via2 $x $y
strap m2 0.4 $x $y $x [expr {$buffer_bottom - 0.8}]
via via2 $x [expr {$buffer_bottom - 0.8}]
strap m3 0.4 $x [expr {$buffer_bottom - 0.8}] $x [expr {$buffer_bottom + 0.5}]

# Buffer supplies: VSS on metal4 to the east trunk below the buffer, VDD on
# metal3 above it
set x $buffer_x
set y [expr {$buffer_bottom - 1.7}]
strap m3 0.4 $x $y $x [expr {$buffer_bottom + 0.2}]
via via3 $x $y 0 0
strap m4 0.6 $x $y [expr {$vss_right + 1.5}] $y
set x [expr {$buffer_x + 61.42}]
set y [expr {$buffer_top + 4.0}]
strap m3 0.4 $x [expr {$buffer_top - 0.2}] $x $y
strap m3 0.6 $x $y [expr {$vdd_right + 1.5}] $y
via via3 [expr {$vdd_right + 1.5}] $y 1.0 0.6

# Capacitor cell's strip between OTA1 and the array: its ports, from the
# cell's origin. VDD comes down from the north trunk and FSEL from its pin on
# metal3, IREF up from the DAC array's gate strap, which ends at the array's
# north edge, below the VSS route.
set caps_ports {VDD {-118.3 83.8} FSEL {-114.6 83.9} IREF {-114.485 -88.75} BP {-118.7 -46.815}}
proc caps_port {name} {
    global caps_ports caps_x caps_y
    lassign [dict get $caps_ports $name] x y
    list [expr {$caps_x + $x}] [expr {$caps_y + $y}]
}
lassign [caps_port VDD] x y
strap m3 0.6 $x $y $x [expr {$vdd_top + 1.5}]
via via3 $x [expr {$vdd_top + 1.5}] 0.6 1.0
lassign [caps_port FSEL] fsel_x y
strap m3 0.6 $fsel_x $y $fsel_x [expr {$height - 0.3}]
lassign [caps_port IREF] x y
set gate_x [expr {$array_x - 3.3}]
set turn [expr {$vss_route + 1.0}]
strap m3 0.4 $gate_x [expr {$array_y + 85.0}] $gate_x $turn
strap m3 0.4 $gate_x $turn $x $turn
strap m3 0.4 $x $turn $x $y

# Input pole below OTA1, beside the IN pin and away from V1, VO and OUT:
# the resistor runs up the west side from IN to the strap into OTA1's INP,
# and the capacitor's top plates rise to that strap on metal4.
set resistor_x 9.6
set resistor_y [expr {$ota_y + 4.1}]
set inf_y [dict get $strap_y IN]
set in_y [expr {$resistor_y - 13.4}]
place luzcs_lpf_pole_resistor xpole_resistor $resistor_x $resistor_y 0
foreach y [list $in_y $inf_y] {
    via via1 $resistor_x $y
    via via2 $resistor_x $y
}
set bus [ota_bus 1 INP]
strap m3 0.4 $resistor_x $inf_y $bus $inf_y
via via2 $bus $inf_y
strap m3 0.4 0.2 $in_y $resistor_x $in_y

# The fixed unit sits at the foot, its bottom plate down to the VSS route on
# its contact side, and the switched unit above it, 1.2 um between their
# bottom plates, its bottom plate east to the cell's BP port under OTA1's VO
# column. A metal4 strap joins both top plates to INF.
set pole_x [expr {11.2 + 13.43}]
set fixed_y [expr {$ota_y - 50.8 + [dict get $pole_units fixed l] / 2.0}]
set switched_y [expr {$fixed_y + ([dict get $pole_units fixed l] + [dict get $pole_units switched l]) / 2.0 + 1.6}]
place luzcs_lpf_pole_fixed xpole_fixed $pole_x $fixed_y 0
place luzcs_lpf_pole_switched xpole_switched $pole_x $switched_y 0
set x [expr {$pole_x - 11.9}]
strap m4 1.0 $x $fixed_y $x $inf_y
via via3 $x $inf_y 0 0
set x [expr {$pole_x + 13.1}]
strap m4 0.5 $x $vss_route $x $fixed_y
lassign [caps_port BP] x y
strap m3 0.6 [expr {$pole_x + 12.9}] $y $x $y

# Pins on the macro edge
pin VDD 1 m3 [expr {$bus_x - 3.0}] [expr {$vdd_top - 1.0}] [expr {$bus_x + 3.0}] $height inout power
via via3 $bus_x [expr {$vdd_top + 1.5}] 4.0 1.0
pin VSS 2 m3 [expr {$vss_left + 10.0}] 0.0 [expr {$vss_left + 16.0}] [expr {$vss_bottom + $trunk + 1.0}] inout ground
via via3 [expr {$vss_left + 13.0}] [expr {$vss_bottom + 1.5}] 4.0 1.0
set pin_top [expr {$steer_bottom + 0.5}]
pin IREF 5 m3 [expr {$array_x - 3.6}] 0.0 [expr {$array_x - 3.0}] $pin_top input signal
foreach bit {5 4 3 2 1 0} x {59.2 64.0 68.8 73.6 78.4 83.2} index {6 7 8 9 10 11} {
    pin TRIM$bit $index m3 [expr {$array_x + $x - 0.3}] 0.0 [expr {$array_x + $x + 0.3}] $pin_top input signal
}
pin EN 12 m3 [expr {$en_x - 0.3}] 0.0 [expr {$en_x + 0.3}] $pin_top input signal
pin FSEL 13 m3 [expr {$fsel_x - 0.3}] [expr {$vdd_top - 1.0}] [expr {$fsel_x + 0.3}] $height input signal
pin OUT 4 m3 $buffer_right [expr {$out_y - 0.5}] $width [expr {$out_y + 0.5}] output signal
pin IN 3 m3 0.0 [expr {$in_y - 0.3}] 2.0 [expr {$in_y + 0.3}] input signal

# Magic's own rules over the whole macro
select top cell
drc check
drc catchup
set errors [drc list count total]
if {$errors != 0} {
    puts [drc listall why]
    fail "$errors Magic DRC errors"
}

gds write build/layout/luzcs_lpf.gds
lef write build/layout/luzcs_lpf.lef -hide

} message]} {
    fail $message
}
quit -noprompt
