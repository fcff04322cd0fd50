# Figures, records and worst case of the model bench

source [file join $::here .. bench model.tcl]

proc fF {value} {
    return [expr {$value * 1e-15}]
}

# DAC record with tails of 16 + code units of 0.15 uA, OTA2 1% higher
proc dac_record {name count} {
    set rows {}
    for {set code 0} {$code < $count} {incr code} {
        set unit [expr {0.15e-6 * (16 + $code)}]
        lappend rows [list $code $unit [expr {1.01 * $unit}]]
    }
    write_record $name {code tail1 tail2} $rows
}

# OTA record with a single pole `pole` rad/s on OTA1 and twice that on OTA2,
# 15 fF at the output besides the tail's return, and a tail of gs, tail_node
# and tail_return: 20 gm, 1.4 pF and 1.3 pF on OTA1, 15 gm, 2.0 pF and 0.7 pF
# on OTA2. The output current holds the return's, jw tail_return v(tail).
proc ota_record_rows {name currents pole} {
    set w [expr {2 * acos(-1) * 500e3}]
    set tails {1 {20 1.4e-12 1.3e-12} 2 {15 2.0e-12 0.7e-12}}
    set rows {}
    foreach current $currents {
        set row [list $current]
        foreach ota {1 2} {
            lassign [dict get $tails $ota] ratio ground returned
            set gm [expr {10 * $current}]
            set admittance [list [expr {$ratio * $gm}] [expr {$w * ($ground + $returned)}]]
            set impedance [complex_over {1 0} $admittance]
            set forward_tail [complex_over [list [expr {0.5 * $ratio * $gm}] 0] $admittance]
            set back_tail [complex_times [list 0 [expr {$w * $returned}]] $impedance]
            set forward [complex_over [list $gm 0] [list 1 [expr {$w / ($ota * $pole)}]]]
            set forward [list [expr {[lindex $forward 0] - $w * $returned * [lindex $forward_tail 1]}] \
                [expr {[lindex $forward 1] + $w * $returned * [lindex $forward_tail 0]}]]
            set cout [expr {15e-15 + $returned * (1 - [lindex $back_tail 0])}]
            lappend row $gm {*}$forward [expr {0.05 * $current}] $cout 78e-15 77e-15 40e-15 \
                {*}$forward_tail {*}$back_tail {*}$impedance
        }
        lappend rows $row
    }
    set header {current}
    foreach ota {1 2} {
        foreach column {gm forward_real forward_imaginary go cout cinp cinn couple tail_forward_real
                tail_forward_imaginary tail_back_real tail_back_imaginary impedance_real impedance_imaginary} {
            lappend header $column$ota
        }
    }
    write_record $name $header $rows
}

test worst-1 {the larger error wins in both orders, a negative one here} -body {
    list [::luzcs::model::worst_error {{0 97 100} {63 102 100}}] \
        [::luzcs::model::worst_error {{63 102 100} {0 97 100}}]
} -result {{0 -3.0} {0 -3.0}}

test worst-2 {the larger error wins in both orders, a positive one here} -body {
    list [::luzcs::model::worst_error {{0 98 100} {32 100 100} {63 103 100}}] \
        [::luzcs::model::worst_error {{63 103 100} {32 100 100} {0 98 100}}]
} -result {{63 3.0} {63 3.0}}

test worst-3 {the error is taken against the transistors} -body {
    list [format %.3f [::luzcs::model::error_pct 120 100]] [format %.3f [::luzcs::model::error_pct 100 120]]
} -result {20.000 -16.667}

test worst-4 {a missing or zero f0 fails} -body {
    list [catch {::luzcs::model::worst_error {{0 {} 100}}}] [catch {::luzcs::model::worst_error {{0 100 0}}}] \
        [catch {::luzcs::model::worst_error {}}]
} -result {1 1 1}

test buffer-1 {one pole of 22 MHz from its closed-loop phase at 500 kHz} -body {
    set pole [expr {2 * acos(-1) * 22e6}]
    set phase [expr {-atan(2 * acos(-1) * 500e3 / $pole) * 180 / acos(-1)}]
    set record [write_record buffer_pole.dat {phase gain cin} [list [list $phase 1.0 33e-15]]]
    set figures [::luzcs::model::buffer_figures [::luzcs::read_table $record]]
    list [format %.4f [expr {[dict get $figures bandwidth] / $pole}]] [format %.1f [expr {[dict get $figures cin] * 1e15}]]
} -result {1.0000 33.0}

test buffer-2 {a phase lead or a gain far from unity fails} -body {
    set lead [write_record buffer_lead.dat {phase gain cin} {{1.3 1.0 33e-15}}]
    set low [write_record buffer_low.dat {phase gain cin} {{-1.3 0.5 33e-15}}]
    list [catch {::luzcs::model::buffer_figures [::luzcs::read_table $lead]}] \
        [catch {::luzcs::model::buffer_figures [::luzcs::read_table $low]}]
} -result {1 1}

test nodes-1 {node sums of distinct capacitances, each input less its gate coupling} -body {
    set ota1 [dict create cout [fF 11] cinp [fF 23] cinn [fF 37] couple [fF 3]]
    set ota2 [dict create cout [fF 13] cinp [fF 29] cinn [fF 41] couple [fF 7]]
    set sums [::luzcs::model::node_sums $ota1 $ota2 [dict create cin [fF 5]] [dict create V1 [fF 100] VO [fF 200]]]
    list [format %.3f [expr {[dict get $sums node1] * 1e15}]] [format %.3f [expr {[dict get $sums node2] * 1e15}]]
} -result {133.000 286.000}

test nodes-3 {an output capacitance that takes a node's sum below zero fails} -body {
    set ota1 [dict create cout [fF 11] cinp [fF 23] cinn [fF 37] couple [fF 3]]
    set ota2 [dict create cout [fF -400] cinp [fF 29] cinn [fF 41] couple [fF 7]]
    ::luzcs::model::node_sums $ota1 $ota2 [dict create cin [fF 5]] [dict create V1 [fF 100] VO [fF 200]]
} -returnCodes error -match glob -result {the capacitance at node2 besides C1 and C2 sums to *, not positive}

test nodes-2 {a gate coupling larger than its input's capacitance fails} -body {
    set ota1 [dict create cout [fF 11] cinp [fF 23] cinn [fF 37] couple [fF 3]]
    set ota2 [dict create cout [fF 13] cinp [fF 29] cinn [fF 41] couple [fF 30]]
    ::luzcs::model::node_sums $ota1 $ota2 [dict create cin [fF 5]] [dict create V1 [fF 100] VO [fF 200]]
} -returnCodes error -match glob -result {*gate coupling exceeds*}

set top_text {* top
CWV1 V1 VSS 99f
.subckt luzcs_lpf VDD VSS IN OUT
XOTA1 VDD VSS IN VO V1 TAIL1 SF1 luzcs_ota
CWV1 V1 VSS 30f
CWVO VO VSS 0.04p
CWTAIL1 TAIL1 VSS 10f
.ends luzcs_lpf}

test wire-1 {wire loads of the top cell only, with their SPICE scales} -body {
    set loads [::luzcs::model::wire_loads $top_text]
    list [format %.1f [expr {[dict get $loads V1] * 1e15}]] [format %.1f [expr {[dict get $loads VO] * 1e15}]]
} -result {30.0 40.0}

test wire-2 {a missing wire load fails} -body {
    ::luzcs::model::wire_loads [string map {"CWVO VO VSS 0.04p" ""} $top_text]
} -returnCodes error -match glob -result {*no wire load CWVO*}

test wire-3 {a wire load on the wrong net fails} -body {
    ::luzcs::model::wire_loads [string map {"CWVO VO VSS" "CWVO V1 VSS"} $top_text]
} -returnCodes error -match glob -result {*does not join VO*}

test dac-1 {64 codes give 64 tails in order} -body {
    set tails [::luzcs::model::dac_tails [::luzcs::read_table [dac_record dac_good.dat 64]]]
    list [llength $tails] [lindex $tails 0 0] [format %.4g [lindex $tails 63 1]]
} -result {64 0 1.185e-05}

test dac-2 {a DAC record short of a code fails} -body {
    ::luzcs::model::dac_tails [::luzcs::read_table [dac_record dac_short.dat 63]]
} -returnCodes error -match glob -result {*63 codes, not 64}

test dac-3 {a garbled or missing DAC record fails} -body {
    set path [dac_record dac_garbled.dat 64]
    set handle [open $path a]
    puts $handle " 64  nan  1e-6"
    close $handle
    list [catch {::luzcs::model::dac_tails [::luzcs::read_table $path]} message] $message \
        [catch {::luzcs::read_table [file join $::scratch no_such_dac.dat]}]
} -match glob -result {1 {*'nan' is not a number} 1}

test ladder-1 {nine currents from 0.9 times the least tail to 1.1 times the largest, geometric} -body {
    set ladder [::luzcs::model::tail_ladder {{0 2e-6 2.1e-6} {63 10e-6 9e-6}} 9]
    set ratio [expr {[lindex $ladder 1] / [lindex $ladder 0]}]
    list [llength $ladder] [lindex $ladder 0] [lindex $ladder end] \
        [expr {abs([lindex $ladder 5] / [lindex $ladder 4] / $ratio - 1) < 1e-5}]
} -result {9 1.8e-06 1.1e-05 1}

test ota-rows-1 {wp of a single pole, OTA1 at 100 Mrad/s and OTA2 at 200 Mrad/s, with the return's current taken off} -body {
    set currents {2e-6 4e-6 8e-6}
    set table [::luzcs::read_table [ota_record_rows ota_rows.dat $currents 100e6]]
    set first [::luzcs::model::ota_rows $table 1 $currents]
    set second [::luzcs::model::ota_rows $table 2 $currents]
    list [format %.2f [expr {[dict get [lindex $first 1] wp] / 1e6}]] \
        [format %.2f [expr {[dict get [lindex $second 1] wp] / 1e6}]] \
        [format %.3g [dict get [lindex $first 2] gm]]
} -result {100.00 200.00 8e-05}

test ota-rows-tail {each OTA's gs, tail_node, tail_return and the output's capacitance besides the return} -body {
    set currents {2e-6 4e-6 8e-6}
    set table [::luzcs::read_table [ota_record_rows ota_tails.dat $currents 100e6]]
    lmap ota {1 2} {
        set row [lindex [::luzcs::model::ota_rows $table $ota $currents] 1]
        list [format %.2f [expr {[dict get $row gs] / 1e-6}]] [format %.2f [expr {[dict get $row tail_node] * 1e15}]] \
            [format %.2f [expr {[dict get $row tail_return] * 1e15}]] [format %.2f [expr {[dict get $row cout] * 1e15}]]
    }
} -result {{800.00 1400.00 1300.00 15.00} {600.00 2000.00 700.00 15.00}}

test ota-rows-tail-whole {a tail impedance that ngspice prints as whole numbers, as at ss_cold, divides as reals} -body {
    set row {impedance_real 20031 impedance_imaginary -4246 tail_back_real 0 tail_back_imaginary 0}
    set w [expr {2 * acos(-1) * 500e3}]
    set figures [::luzcs::model::tail_figures $row $w]
    set size [expr {20031.0 ** 2 + 4246.0 ** 2}]
    list [format %.4g [dict get $figures gs]] [format %.4g [expr {20031.0 / $size}]] \
        [format %.4g [dict get $figures tail_node]] [format %.4g [expr {4246.0 / $size / $w}]]
} -result {4.778e-05 4.778e-05 3.224e-12 3.224e-12}

test ota-rows-tail-bad {a tail impedance of zero, a tail that gives current back, a negative return or a missing tail column fails} -body {
    set row {impedance_real 0 impedance_imaginary 0 tail_back_real 0 tail_back_imaginary 0}
    set w [expr {2 * acos(-1) * 500e3}]
    set leaky [complex_over {1 0} [list -1e-4 [expr {$w * 2.7e-12}]]]
    set path [ota_record_rows ota_tails_bad.dat {2e-6 4e-6} 100e6]
    set table [::luzcs::read_table $path]
    dict set table impedance_real1 [list [lindex $leaky 0] [lindex $leaky 0]]
    dict set table impedance_imaginary1 [list [lindex $leaky 1] [lindex $leaky 1]]
    set negative [::luzcs::read_table $path]
    dict set negative tail_back_imaginary2 {-0.04 -0.04}
    set missing [::luzcs::read_table $path]
    dict unset missing impedance_real2
    list [catch {::luzcs::model::tail_figures $row $w} message] $message \
        [catch {::luzcs::model::ota_rows $table 1 {2e-6 4e-6}} message] $message \
        [catch {::luzcs::model::ota_rows $negative 2 {2e-6 4e-6}} message] $message \
        [catch {::luzcs::model::ota_rows $missing 2 {2e-6 4e-6}} message] $message
} -match glob -result {1 {the tail's impedance is zero} 1 {OTA1 gs -* at 2e-6 A is not positive} 1 {OTA2 tail_return * F at 2e-6 A is negative} 1 {record has no column 'impedance_real2'*}}

test ota-rows-2 {an OTA record at other currents, or with a row missing, fails} -body {
    set table [::luzcs::read_table [ota_record_rows ota_rows_other.dat {2e-6 4e-6 8e-6} 100e6]]
    list [catch {::luzcs::model::ota_rows $table 1 {2e-6 4e-6 9e-6}}] \
        [catch {::luzcs::model::ota_rows $table 1 {2e-6 4e-6 8e-6 16e-6}}]
} -result {1 1}

test ota-rows-3 {a garbled OTA record fails} -body {
    set path [ota_record_rows ota_rows_garbled.dat {2e-6 4e-6} 100e6]
    set handle [open $path a]
    puts $handle " 8e-6 \$gm1 -1.5"
    close $handle
    ::luzcs::read_table $path
} -returnCodes error -match glob -result {*fields for 29 columns}

test value-1 {a capacitance at the geometric middle of two rows is their mean} -body {
    set rows [list [dict create current 2e-6 cout 10.0] [dict create current 8e-6 cout 20.0]]
    list [format %.3f [::luzcs::model::row_value $rows cout 4e-6]] \
        [catch {::luzcs::model::row_value $rows cout 9e-6}]
} -result {15.000 1}

test block-1 {OTA rows that stop short of the largest tail fail} -body {
    set rows [list [dict create current 1e-6 gm 1e-5 wp 1e8 go 1e-7 gs 2e-5] [dict create current 5e-6 gm 3e-5 wp 1e8 go 1e-7 gs 6e-5]]
    set figures [dict create c1 20e-12 c2 10e-12 c1_fast 10e-12 c2_fast 5e-12 node1 1e-13 node2 2e-13 buffer 1.4e8 \
        couple1 4e-14 couple2 4e-14 input 4e7 input_fast 1.4e8 tail_node1 1.4e-12 tail_node2 1.4e-12 \
        tail_return1 1.3e-12 tail_return2 1.3e-12]
    ::luzcs::model::block_text 27 $figures {{0 2e-6 2e-6} {63 6e-6 6e-6}} $rows $rows
} -returnCodes error -match glob -result {OTA1 rows do not span*}

test log-1 {an ngspice error on a progress line fails, a clean log passes} -body {
    list [catch {::luzcs::model::check_log ota.log " Reference value :  1.00000e+03Error: indexing a scalar (vout1#branch)"}] \
        [catch {::luzcs::model::check_log ota.log "No. of Data Rows : 1\nNote: Simulation executed from .control section"}]
} -result {1 0}

test temperatures-1 {the corner's temperature joins -40, 27 and 125 once, rising} -body {
    list [::luzcs::model::temperatures 27] [::luzcs::model::temperatures 85] [::luzcs::model::temperatures -40]
} -result {{-40 27 125} {-40 27 85 125} {-40 27 125}}

test header-3 {a header moved to another temperature keeps its supply} -body {
    set text [::luzcs::point_header "* ss_cold\n.temp -40\n.param vdd=1.62" 125]
    list [regexp -line {^\.temp 125$} $text] [regexp -line {^\.param vdd=1\.62$} $text]
} -result {1 1}

test block-2 {a block's text carries both modes' capacitors and input poles} -body {
    set rows [list [dict create current 1e-6 gm 1e-5 wp 1e8 go 1e-7 gs 2e-5] [dict create current 8e-6 gm 3e-5 wp 1e8 go 1e-7 gs 6e-5]]
    set figures [dict create c1 20e-12 c2 10e-12 c1_fast 9e-12 c2_fast 4.5e-12 node1 1e-13 node2 2e-13 \
        buffer 1.4e8 couple1 4e-14 couple2 4e-14 input 3.77e7 input_fast 1.38e8 tail_node1 1.4e-12 \
        tail_node2 2e-12 tail_return1 1.3e-12 tail_return2 0.7e-12]
    set text [::luzcs::model::block_text 27 $figures {{0 2e-6 2e-6} {63 6e-6 6e-6}} $rows $rows]
    lsearch -all -inline -regexp [split $text \n] {^(c[12]|input)}
} -result {{c1 2e-11} {c2 1e-11} {input 3.77e+07} {c1_fast 9e-12} {c2_fast 4.5e-12} {input_fast 1.38e+08}}

test block-tail {a block's text carries each OTA's tail, and gs last in its rows} -body {
    set first [list [dict create current 1e-6 gm 1e-5 wp 1e8 go 1e-7 gs 2e-5] [dict create current 8e-6 gm 3e-5 wp 1e8 go 1e-7 gs 6e-5]]
    set second [list [dict create current 1e-6 gm 1e-5 wp 1e8 go 1e-7 gs 1.5e-5] [dict create current 8e-6 gm 3e-5 wp 1e8 go 1e-7 gs 4.5e-5]]
    set figures [dict create c1 20e-12 c2 10e-12 c1_fast 9e-12 c2_fast 4.5e-12 node1 1e-13 node2 2e-13 \
        buffer 1.4e8 couple1 4e-14 couple2 4e-14 input 3.77e7 input_fast 1.38e8 tail_node1 1.4e-12 \
        tail_node2 2e-12 tail_return1 1.3e-12 tail_return2 0.7e-12]
    set text [::luzcs::model::block_text 27 $figures {{0 2e-6 2e-6} {63 6e-6 6e-6}} $first $second]
    dict unset figures tail_return2
    list {*}[lsearch -all -inline -regexp [split $text \n] {^(tail_|ota[12] 8e-06)}] \
        [catch {::luzcs::model::block_text 27 $figures {{0 2e-6 2e-6} {63 6e-6 6e-6}} $first $second} message] $message
} -result {{tail_node1 1.4e-12} {tail_node2 2e-12} {tail_return1 1.3e-12} {tail_return2 7e-13} {ota1 8e-06 3e-05 1e+08 1e-07 6e-05} {ota2 8e-06 3e-05 1e+08 1e-07 4.5e-05} 1 {no tail_return2 figure at 27 C}}

test block-3 {a block without the fast mode's input pole fails} -body {
    set rows [list [dict create current 1e-6 gm 1e-5 wp 1e8 go 1e-7 gs 2e-5] [dict create current 8e-6 gm 3e-5 wp 1e8 go 1e-7 gs 6e-5]]
    set figures [dict create c1 20e-12 c2 10e-12 c1_fast 9e-12 c2_fast 4.5e-12 node1 1e-13 node2 2e-13 \
        buffer 1.4e8 couple1 4e-14 couple2 4e-14 input 3.77e7]
    ::luzcs::model::block_text 27 $figures {{0 2e-6 2e-6} {63 6e-6 6e-6}} $rows $rows
} -returnCodes error -result {no input_fast figure at 27 C}

test caps-fast-1 {the capacitor cell's block run sets FSEL at VSS or at VDD, with IREF from the DAC} -body {
    set slow [::luzcs::model::caps_deck "* header" cells.spice 0 caps.dat]
    set fast [::luzcs::model::caps_deck "* header" cells.spice 1 caps.dat]
    list [regexp -line {^VFSEL fsel 0 0$} $slow] [regexp -line {^VFSEL fsel 0 \{vdd\}$} $fast] \
        [regexp -line {^XCAPS c1 c2 0 vdd fsel iref bp luzcs_caps$} $fast] \
        [regexp -line {^XDAC vdd 0 iref .* luzcs_trimdac$} $fast] [regexp -line {^BIREF 0 iref } $fast] \
        [catch {::luzcs::model::caps_deck "* header" cells.spice 2 caps.dat} message] $message
} -result {1 1 1 1 1 1 {FSEL '2' is not 0 or 1}}

set pole_text {* top
.subckt luzcs_lpf VDD VSS IN OUT IREF FSEL
XRPOLE IN INF VSS sky130_fd_pr__res_high_po W=0.69 L=24.8 mult=1 m=1
XCPOLE1 INF VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=8 MF=1 m=1
XCPOLE2 INF BP sky130_fd_pr__cap_mim_m3_1 W=25 L=33 MF=1 m=1
XOTA1 VDD VSS INF VO V1 TAIL1 SF1 luzcs_ota
XCAPS V1 VO VSS VDD FSEL IREF BP luzcs_caps
CWV1 V1 VSS 48.78f
CWINF INF VSS 100.95f $ top 107.20 fF
CWBP BP VSS 3.1f
.ends luzcs_lpf}

test pole-lines-1 {the pole's devices on INF and on BP, named for the block run, without the cells} -body {
    ::luzcs::model::pole_lines $pole_text
} -result {{XRPOLE in inf 0 sky130_fd_pr__res_high_po W=0.69 L=24.8 mult=1 m=1} {XCPOLE1 inf 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=8 MF=1 m=1} {XCPOLE2 inf bp sky130_fd_pr__cap_mim_m3_1 W=25 L=33 MF=1 m=1} {CWINF inf 0 100.95f} {CWBP bp 0 3.1f}}

test pole-lines-2 {a pole device on another net, or no resistor from IN, fails} -body {
    list [catch {::luzcs::model::pole_lines [string map {"XCPOLE2 INF BP" "XCPOLE2 INF V1"} $pole_text]} message] \
        $message [catch {::luzcs::model::pole_lines [string map {XRPOLE CRPOLE res_high_po 1p} $pole_text]} message] \
        $message
} -match glob -result {1 {*joins net V1, not IN, INF, BP or VSS*} 1 {INF carries no resistor from IN*}}

test pole-deck-1 {the input pole's block run sets FSEL at VSS or at VDD, with the switch on BP} -body {
    set lines [::luzcs::model::pole_lines $pole_text]
    set slow [::luzcs::model::pole_deck "* header" cells.spice $lines 80e-15 0 pole.dat]
    set fast [::luzcs::model::pole_deck "* header" cells.spice $lines 80e-15 1 pole.dat]
    list [regexp -line {^VFSEL fsel 0 0$} $slow] [regexp -line {^VFSEL fsel 0 \{vdd\}$} $fast] \
        [regexp -line {^XCAPS c1 c2 0 vdd fsel iref bp luzcs_caps$} $fast] [regexp -line {^XCPOLE2 inf bp } $fast] \
        [regexp -line {^CINP inf 0 80e-15$} $fast] \
        [catch {::luzcs::model::pole_deck "* header" cells.spice $lines 80e-15 high pole.dat} message] $message
} -result {1 1 1 1 1 1 {FSEL 'high' is not 0 or 1}}

test pole-1 {6 and 22 MHz poles from their phases at 500 kHz} -body {
    lmap pole {6e6 22e6} {
        set phase [expr {-atan(500e3 / $pole) * 180 / acos(-1)}]
        set record [write_record pole_[expr {int($pole / 1e6)}].dat {phase gain} [list [list $phase 1.0]]]
        format %.4f [expr {[::luzcs::model::pole_figures [::luzcs::read_table $record]] / (2 * acos(-1) * $pole)}]
    }
} -result {1.0000 1.0000}

test pole-2 {a pole record with a gain far from one, two rows, or garbled, fails} -body {
    set low [write_record pole_low.dat {phase gain} {{-1.3 0.5}}]
    set twice [write_record pole_twice.dat {phase gain} {{-1.3 1.0} {-1.3 1.0}}]
    set garbled [write_record pole_garbled.dat {phase gain} {{-1.3 nan}}]
    list [catch {::luzcs::model::pole_figures [::luzcs::read_table $low]} message] $message \
        [catch {::luzcs::model::pole_figures [::luzcs::read_table $twice]} message] $message \
        [catch {::luzcs::read_table $garbled}] [catch {::luzcs::read_table [file join $::scratch no_such_pole.dat]}]
} -match glob -result {1 {*gain 0.5 at the tone is not near one} 1 {*holds 2 rows, not one} 1 1}

test filter-fast-1 {the filter deck sets FSEL after the fixture only when a level is given} -body {
    set netlist [file join $::scratch filter_cells.spice]
    ::luzcs::write_file $netlist "* cells"
    set lines [split [::luzcs::filter_deck f0 "* header" 32 "wrdata phase.dat ph" $netlist 1] \n]
    set fixture [lsearch -regexp $lines {^\.include .*bench/fixture\.spice$}]
    set level [lsearch -exact $lines {.param fsel=1}]
    set plain [split [::luzcs::filter_deck f0 "* header" 32 "wrdata phase.dat ph" $netlist] \n]
    list [expr {$fixture > 0}] [expr {$level > $fixture}] [llength [lsearch -all -regexp $lines {^\.param fsel}]] \
        [llength [lsearch -all -regexp $plain {^\.param fsel}]] \
        [catch {::luzcs::filter_deck f0 "* header" 32 "wrdata phase.dat ph" $netlist yes}]
} -result {1 1 1 0 1}

proc phase_record {name start} {
    set rows {}
    foreach frequency [log_sweep 100e3 5e6 20] {
        set x [expr {$frequency / 1e6}]
        set phase [expr {-atan2(sqrt(2) * $x, 1 - $x * $x) * 180 / acos(-1) + $start}]
        lappend rows [list $frequency $phase]
    }
    write_record $name {frequency ph} $rows
}

test phase-f0-1 {-90 degrees of a 1 MHz Butterworth phase record} -body {
    format %.0f [::luzcs::passband_f0 [::luzcs::read_table [phase_record phase_good.dat 0]]]
} -result 1000000

test phase-f0-2 {a record that starts past -45 degrees fails} -body {
    ::luzcs::passband_f0 [::luzcs::read_table [phase_record phase_late.dat -60]]
} -returnCodes error -match glob -result {*not in the passband}

test phase-f0-3 {a missing, garbled or phase-less record fails} -body {
    set path [phase_record phase_garbled.dat 0]
    set handle [open $path a]
    puts $handle " 6e6  -nan"
    close $handle
    set other [write_record phase_other.dat {frequency gain} {{1e5 1.0} {1e6 0.5}}]
    list [catch {::luzcs::read_table [file join $::scratch no_such_phase.dat]}] \
        [catch {::luzcs::read_table $path}] \
        [catch {::luzcs::passband_f0 [::luzcs::read_table $other]} message] $message
} -match glob -result {1 1 1 {record has no column 'ph'*}}
