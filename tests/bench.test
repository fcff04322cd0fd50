# Loop margins, netlist rewiring and worst cases of the mirror and headroom benches

source [file join $::here .. bench mirror.tcl]
source [file join $::here .. bench hr.tcl]
source [file join $::here .. bench law.tcl]
source [file join $::here .. bench shielded.tcl]

# Loop gain a0 / ((1 + s/p1)(1 + s/p2)), magnitude and phase in degrees
proc two_pole_record {name a0 p1 p2} {
    set rows {}
    foreach f [log_sweep 1e3 1e9 40] {
        set x1 [expr {$f / $p1}]
        set x2 [expr {$f / $p2}]
        set magnitude [expr {$a0 / sqrt((1 + $x1 * $x1) * (1 + $x2 * $x2))}]
        set phase [expr {-(atan($x1) + atan($x2)) * 180 / acos(-1)}]
        lappend rows [list $f $magnitude $phase]
    }
    write_record $name {frequency magnitude phase} $rows
}

# Unity crossing and margin of the same loop, by bisection on the formula
proc two_pole_margin {a0 p1 p2} {
    set low 1e3
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    return [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
}

test margin-1 {two poles, 45 dB at 50 kHz and 20 MHz: the margin of the formula} -body {
    set table [::luzcs::read_table [two_pole_record loop_a.dat 178 50e3 20e6]]
    set result [::luzcs::phase_margin $table]
    set expected [two_pole_margin 178 50e3 20e6]
    list [expr {abs([dict get $result margin] - $expected) < 0.3}] \
        [expr {abs([dict get $result frequency] / 8.4e6 - 1) < 0.05}] [expr {$expected > 60 && $expected < 75}]
} -result {1 1 1}

test margin-2 {a second pole a decade lower halves the margin's distance from 90} -body {
    set result [::luzcs::phase_margin [::luzcs::read_table [two_pole_record loop_b.dat 178 50e3 2e6]]]
    expr {abs([dict get $result margin] - [two_pole_margin 178 50e3 2e6]) < 0.3}
} -result 1

test margin-3 {a loop of the wrong sign fails} -body {
    set table [::luzcs::read_table [two_pole_record loop_c.dat 178 50e3 20e6]]
    dict set table phase [lmap phase [dict get $table phase] {expr {$phase + 180}}]
    ::luzcs::phase_margin $table
} -returnCodes error -match glob -result {*not negative feedback}

test margin-4 {a loop that never falls to one fails} -body {
    ::luzcs::phase_margin [::luzcs::read_table [two_pole_record loop_d.dat 1e9 1e4 1e9]]
} -returnCodes error -match glob -result {loop gain never falls*}

test margin-5 {a loop below one from the start fails} -body {
    ::luzcs::phase_margin [::luzcs::read_table [two_pole_record loop_e.dat 0.5 50e3 20e6]]
} -returnCodes error -match glob -result {*is not above one}

test least-1 {the entry with the smaller margin, in both orders} -body {
    set a [dict create margin 0.061 device m1]
    set b [dict create margin 0.054 device m2]
    list [dict get [::luzcs::least_by [list $a $b] margin] device] \
        [dict get [::luzcs::least_by [list $b $a] margin] device]
} -result {m2 m2}

test least-2 {a margin that is not a number fails} -body {
    ::luzcs::least_by [list [dict create margin 0.05] [dict create margin nan]] margin
} -returnCodes error -match glob -result {*is not a number}

# Netlists of the OTA as xschem writes it and as the extraction renumbers it
set schematic_ota {.subckt luzcs_ota VDD VSS INP INN OUT TAIL SFB
XM3 X SFB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1
XM1 X INP TAIL VSS sky130_fd_pr__nfet_01v8 L=4 W=5.1
+ nf=1
XM5 VDD X SFB VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XCX X VDD sky130_fd_pr__cap_mim_m3_1 W=15.85 L=15.85 MF=1
.ends
}
set extracted_ota {.subckt luzcs_ota VDD VSS INP INN OUT TAIL SFB
X0 x SFB VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 w=8 l=2
X1 sfb x vdd vss sky130_fd_pr__nfet_01v8 ad=1.16 w=2 l=1
X2 sfb x vdd vss sky130_fd_pr__nfet_01v8 ad=1.16 w=2 l=1
C0 x VSS 12.1f
.ends
}

test open-1 {the schematic follower's gate moves to the break, the original cell stays} -body {
    set copy [::luzcs::mirror::open_copy $schematic_ota]
    list [regexp {XM5 VDD MIRROR_GATE SFB VSS} $copy] [regexp {XM5 VDD X SFB VSS} $copy] \
        [regexp {XM1 X INP TAIL VSS sky130_fd_pr__nfet_01v8 L=4 W=5.1 nf=1} $copy] \
        [regexp {Vmirror_break MIRROR_GATE X dc 0 ac 1\n\.ends luzcs_ota_open} $copy]
} -result {1 1 1 1}

test open-2 {both fingers of an extracted follower, with its drain and source swapped, are found} -body {
    set copy [::luzcs::mirror::open_copy $extracted_ota]
    regexp -all {X[12] sfb MIRROR_GATE vdd vss} $copy
} -result 2

test open-3 {a cell with no follower fails} -body {
    ::luzcs::mirror::open_copy [string map {"XM5 VDD X SFB" "XM5 VDD X OUT"} $schematic_ota]
} -returnCodes error -match glob -result {*has no follower*}

test open-4 {a netlist without the OTA fails} -body {
    ::luzcs::mirror::open_copy [string map {luzcs_ota luzcs_buffer} $schematic_ota]
} -returnCodes error -match glob -result {*defines no luzcs_ota}

# Headroom record: m1 margin 60 mV, m2 40 mV, m3 conducts nothing
proc headroom_record {name order} {
    set columns {v-sweep}
    set row {1.1}
    foreach device $order {
        lassign $device path vds vdsat id
        lappend columns "@$path\[vds\]" "@$path\[vdsat\]" "@$path\[id\]"
        lappend row $vds $vdsat $id
    }
    write_record $name $columns [list $row]
}

test headroom-1 {the least margin of the conducting devices, in both orders} -body {
    set m1 {m.x.m1 0.30 0.24 3e-6}
    set m2 {m.x.m2 0.20 0.16 3e-6}
    set m3 {m.x.m3 0.00 0.10 1e-13}
    set forward [::luzcs::headroom::least_margin \
        [::luzcs::read_table [headroom_record hr_a.dat [list $m1 $m2 $m3]]] {m.x.m1 m.x.m2 m.x.m3}]
    set backward [::luzcs::headroom::least_margin \
        [::luzcs::read_table [headroom_record hr_b.dat [list $m3 $m2 $m1]]] {m.x.m3 m.x.m2 m.x.m1}]
    list [dict get $forward device] [format %.3f [dict get $forward margin]] [dict get $backward device]
} -result {m.x.m2 0.040 m.x.m2}

test headroom-2 {replica units are exempt by their drain net, other array units are not} -body {
    list [::luzcs::headroom::exempted m.xdut.xdac.xarray.x17.msky130_fd_pr__nfet_01v8 luzcs_dac_array drep iref] \
        [::luzcs::headroom::exempted m.xdut.xdac.xarray.x18.msky130_fd_pr__nfet_01v8 luzcs_dac_array D1_B5 iref]
} -result {1 0}

test headroom-3 {drawn steering: switches and inverters exempt by their gate net, cascodes not} -body {
    set cell luzcs_dac_steer
    list [::luzcs::headroom::exempted m.xdut.xdac.xsteer.x26.m $cell VSS trim3_n] \
        [::luzcs::headroom::exempted m.xdut.xdac.xsteer.x3.m $cell vcasc0 TRIM0] \
        [::luzcs::headroom::exempted m.xdut.xdac.xsteer.xmnstart.m $cell IREF IREF] \
        [::luzcs::headroom::exempted m.xdut.xdac.xsteer.x1.m $cell TAIL1 vcasc4]
} -result {1 1 1 0}

test law-1 {f0 up by the square root of the tail current ratio reads 0.5, a square-law pair} -body {
    set f0_low 400e3
    set f0_high [expr {$f0_low * sqrt((16.0 + 48) / (16.0 + 32))}]
    format %.4f [::luzcs::law::exponent 32 $f0_low 48 $f0_high]
} -result 0.5000

test law-2 {f0 in proportion to the current reads 1, weak inversion} -body {
    format %.4f [::luzcs::law::exponent 0 200e3 16 400e3]
} -result 1.0000

test law-3 {codes given in falling order fail} -body {
    ::luzcs::law::exponent 48 583e3 32 497e3
} -returnCodes error -match glob -result {codes must rise*}

test law-4 {a missing f0 fails} -body {
    ::luzcs::law::exponent 0 {} 16 389e3
} -returnCodes error -match glob -result {f0 must be positive*}

# Extracted array: two C1 units, one C2 unit, one dummy, the wiring on each net
set extracted_caps {.subckt luzcs_caps C1 C2 VSS
X0 C1 VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
X2 c1 VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
X3 C2 VSS sky130_fd_pr__cap_mim_m3_1 l=24.85 w=24.85
Cw0 C1 VSS 127.1f
Cw1 VSS C2 6.35e-14
.ends
.subckt luzcs_ota VDD VSS INP INN OUT TAIL SFB
XCX X VDD sky130_fd_pr__cap_mim_m3_1 w=15.85 l=15.85
C0 X VDD 22.86f
.ends
}

test number-1 {SPICE numbers with and without a scale} -body {
    lmap word {1.5e-12 127.1f 2.5p 3MEG 10u} {format %.4g [::luzcs::netlist::number $word]}
} -result {1.5e-12 1.271e-13 2.5e-12 3e+06 1e-05}

test number-2 {a word that is no number fails} -body {
    ::luzcs::netlist::number 12xf
} -returnCodes error -match glob -result {*is not a SPICE number}

test shielded-1 {each unit gives up 84.03 aF/um2 over a plate 0.39 um narrower, the dummy and the OTA nothing} -body {
    lassign [::luzcs::shielded::correct $extracted_caps] text paid
    set unit [expr {84.03e-18 * 24.46 * 24.46}]
    list [format %.2f [expr {[dict get $paid {luzcs_caps C1 VSS}] / $unit}]] \
        [format %.2f [expr {[dict get $paid {luzcs_caps C2 VSS}] / $unit}]] \
        [regexp {Cw0 C1 VSS 2.65511e-14} $text] [regexp {Cw1 VSS C2 1.32256e-14} $text] \
        [regexp {C0 X VDD 22.86f} $text] [dict size $paid]
} -result {2.00 1.00 1 1 1 2}

test shielded-2 {an array with no wiring capacitor, as a schematic, fails} -body {
    ::luzcs::shielded::correct [regsub -all -line {^Cw.*$} $extracted_caps {}]
} -returnCodes error -match glob -result {no wiring capacitor between*}

test shielded-3 {wiring below the over-count fails} -body {
    ::luzcs::shielded::correct [string map {127.1f 27.1f} $extracted_caps]
} -returnCodes error -match glob -result {*holds less than the MIM over-count}

test shielded-4 {a netlist without the array fails} -body {
    ::luzcs::shielded::correct [string map {luzcs_caps luzcs_other} $extracted_caps]
} -returnCodes error -match glob -result {*no MIM in luzcs_caps}

test sim-1 {the one-bench runner refuses a missing argument} -body {
    list [catch {exec sh [file join $::here .. bench sim.sh] signoff/luzcs.toml ac} message] $message
} -result {1 {usage: sim.sh CONFIG BENCH CORNER}}
