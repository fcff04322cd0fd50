# Datasheet records, their measurements and the wp sweep's netlist copy

source [file join $::here .. bench wp_sweep.tcl]

# Second-order low-pass magnitude record, 1 kHz to 10 MHz
proc lowpass_record {name f0 q} {
    set rows {}
    foreach f [log_sweep 1e3 1e7 200] {
        set x [expr {$f / $f0}]
        lappend rows [list $f [expr {1 / sqrt((1 - $x * $x) ** 2 + ($x / $q) ** 2)}]]
    }
    write_record $name {frequency magnitude} $rows
}

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    ::luzcs::write_file $path $text
    return $path
}

set datasheet_deck {* title
.include spice/luzcs_lpf.spice
.include /abs/fixture.spice
VIN src 0 dc 1.2 ac 1
.control
ac dec 200 1k 10meg
echo "q = $&q"
.endc
.end}

test deck-1 {cells follow the title, includes come from the root, the edit and extra lines land} -body {
    set path [scratch_file deck.spice $datasheet_deck]
    set text [::luzcs::datasheet::deck $path "* header" /tmp/cells.spice \
        {"ac dec 200 1k 10meg" "ac dec 200 1k 100meg"} {"wrdata r.dat magnitude"}]
    set lines [split $text \n]
    list [lrange $lines 0 2] [lindex $lines 3] [lindex $lines 4] \
        [regexp {ac dec 200 1k 100meg\n} $text] [regexp {10meg} $text] \
        [regexp {wrdata r.dat magnitude\n\.endc} $text]
} -result [list {{* title} {* header} {.include /tmp/cells.spice}} \
    ".include [file join [pwd] spice/luzcs_lpf.spice]" {.include /abs/fixture.spice} 1 0 1]

test deck-2 {an edit that matches no line fails} -body {
    ::luzcs::datasheet::deck [scratch_file deck.spice $datasheet_deck] "" cells.spice \
        {"ac dec 100 1k 10meg" "ac dec 100 1k 100meg"} {}
} -returnCodes error -match glob -result {*has not exactly one line 'ac dec 100 1k 10meg'}

test deck-3 {a deck without .endc fails} -body {
    set path [scratch_file deck.spice [string map {.endc {}} $datasheet_deck]]
    ::luzcs::datasheet::deck $path "" cells.spice {} {}
} -returnCodes error -match glob -result {*not exactly one .endc}

test printed-1 {echoed figures are read, the last of a name counts and meas lines are not echoes} -body {
    set log [scratch_file run.log \
        "f0                  =  4.725049e+05\nq = 0.70\nq = 0.757321\npm_deg = -12.5"]
    set figures [::luzcs::datasheet::printed $log {q pm_deg}]
    list [dict get $figures q] [dict get $figures pm_deg] \
        [catch {::luzcs::datasheet::printed $log f0}]
} -result {0.757321 -12.5 1}

test printed-2 {a figure that ngspice could not compute fails} -body {
    ::luzcs::datasheet::printed [scratch_file run.log "q = nan"] q
} -returnCodes error -match glob -result {*prints q = 'nan', not a number}

test printed-3 {a figure the log lacks fails} -body {
    ::luzcs::datasheet::printed [scratch_file run.log "gain_db = -0.05\nq = \$&q"] {gain_db q}
} -returnCodes error -match glob -result {*not a number}

set datasheet_cells {.subckt luzcs_ota VDD VSS INP INN OUT TAIL SFB
X0 x SFB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2
X1 SFB x VDD VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X2 x INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2.65 l=4
Cw0 x VSS 12.1f
.ends
.subckt luzcs_buffer VDD VSS INP INN OUT IBIAS
XM1 N1 INP TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=4
CW_OUT OUT VSS 20f
.ends
}

test views-1 {numbered instances read as extracted, named ones as schematic} -body {
    ::luzcs::datasheet::views $datasheet_cells
} -result {extracted luzcs_ota schematic luzcs_buffer}

test views-2 {a netlist with no cells fails} -body {
    ::luzcs::datasheet::views "* nothing\n"
} -returnCodes error -match glob -result {*defines no cell*}

test ideal-1 {the ideal low-pass reads 20 log Q at f0 and -40 dB a decade above a Butterworth f0} -body {
    list [format %.3f [::luzcs::datasheet::ideal_db 500e3 500e3 0.5]] \
        [format %.3f [::luzcs::datasheet::ideal_db 500e3 500e3 2]] \
        [format %.2f [::luzcs::datasheet::ideal_db 5e6 500e3 0.7071]]
} -result {-6.021 6.021 -40.00}

test ideal-2 {a missing Q fails} -body {
    ::luzcs::datasheet::ideal_db 1e6 500e3 {}
} -returnCodes error -match glob -result {ideal response needs*}

test peaking-1 {Q = 2 peaks 6.30 dB above the passband, Q = 0.5 not at all} -body {
    set high [::luzcs::read_table [lowpass_record peak_high.dat 500e3 2]]
    set low [::luzcs::read_table [lowpass_record peak_low.dat 500e3 0.5]]
    set high [::luzcs::datasheet::peaking_db $high 10e3]
    set low [::luzcs::datasheet::peaking_db $low 10e3]
    list [expr {abs($high - 6.30) < 0.03}] [expr {abs($low) < 0.01}]
} -result {1 1}

test peaking-2 {a record without magnitudes fails} -body {
    set table [::luzcs::read_table [write_record phase_only.dat {frequency ph} {{1e3 -1} {1e4 -2}}]]
    ::luzcs::datasheet::peaking_db $table 10e3
} -returnCodes error -match glob -result {record has no column 'magnitude'*}

test largest-1 {the largest |H| counts only the points inside the band, a floor above a falling slope} -body {
    set table [::luzcs::read_table [write_record band.dat {frequency magnitude} \
        {{10e6 0.01} {20e6 0.0005} {50e6 0.0008} {100e6 0.0002} {200e6 0.1}}]]
    format %.2f [::luzcs::datasheet::largest_db $table 20e6 100e6]
} -result -61.94

test largest-2 {a record with no point in the band fails} -body {
    set table [::luzcs::read_table [write_record below.dat {frequency magnitude} {{1e3 1} {1e6 0.5}}]]
    ::luzcs::datasheet::largest_db $table 20e6 100e6
} -returnCodes error -match glob -result {*no point between 2e+07 and 1e+08 Hz}

test referred-1 {39.17 dB at the output through a gain of -24.89 dB is 14.28 dB at the input} -body {
    format %.2f [::luzcs::datasheet::input_referred_db 39.17 [expr {10 ** (-24.89 / 20)}]]
} -result 14.28

test referred-2 {a gain above one raises the rejection, so the sign of the gain is kept} -body {
    format %.2f [::luzcs::datasheet::input_referred_db 20 2]
} -result 26.02

test referred-3 {a zero gain fails} -body {
    ::luzcs::datasheet::input_referred_db 39.17 0
} -returnCodes error -match glob -result {*has no level in dB}

test record-1 {a record's figures and columns come back as written} -body {
    set path [file join $::scratch datasheet record.dat]
    set table [dict create frequency {1e3 2e3} magnitude {0.99 0.98}]
    ::luzcs::datasheet::write_record $path [dict create corner tt q 0.757] $table \
        {frequency frequency gain magnitude}
    set fields [::luzcs::datasheet::read_fields $path q]
    list [dict get $fields corner] [dict get $fields q] [lrange [split [::luzcs::read_file $path] \n] 2 4]
} -result {tt 0.757 {{frequency gain} {1e3 0.99} {2e3 0.98}}}

test record-2 {a missing record fails} -body {
    ::luzcs::datasheet::read_fields [file join $::scratch datasheet no_such.dat] q
} -returnCodes error -match glob -result {record * is missing}

test record-3 {a garbled figure fails} -body {
    ::luzcs::datasheet::read_fields [scratch_file garbled.dat "corner = tt\nq = 0.75x"] q
} -returnCodes error -match glob -result {*q = '0.75x' is not a number}

test table-1 {the table needs the record of every corner} -body {
    set ::luzcs::datasheet::folder [file join $::scratch table]
    file delete -force $::luzcs::datasheet::folder
    ::luzcs::datasheet::write_record [file join $::luzcs::datasheet::folder supply_tt.dat] \
        [dict create run x extracted {} schematic {} psrr_db 39 gain_2mhz_db -25 psrr_input_db 14 \
            power_uw 295 q 0.757 f0_khz 472]
    ::luzcs::datasheet::table
} -returnCodes error -match glob -result {record */supply_ss_cold.dat is missing} \
    -cleanup {set ::luzcs::datasheet::folder build/datasheet}

# wp sweep: the OTA as xschem writes it and as the extraction renumbers it
set sweep_schematic {.subckt luzcs_ota VDD VSS INP INN OUT TAIL SFB
XM3A X SFB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
XM1A X INP TAIL VSS sky130_fd_pr__nfet_01v8 L=4 W=2.65
+ nf=1
XM5 VDD X SFB VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XCX X VDD sky130_fd_pr__cap_mim_m3_1 W=15.85 L=15.85 MF=1
.ends
.subckt luzcs_buffer VDD VSS INP INN OUT IBIAS
XM1 N1 INP TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=4
.ends
}

test loaded-1 {an RC lands in front of both inputs, inside the OTA only} -body {
    set text [::luzcs::wp_sweep::loaded_copy $sweep_schematic 3e-12]
    list [regexp {\.subckt luzcs_ota VDD VSS INP_PIN INN_PIN OUT TAIL SFB\n} $text] \
        [regexp {Rwp_INP INP_PIN INP 100e3\nCwp_INP INP VSS 3e-12\n} $text] \
        [regexp {Rwp_INN INN_PIN INN 100e3\nCwp_INN INN VSS 3e-12\n} $text] \
        [regexp {\.subckt luzcs_buffer VDD VSS INP INN OUT IBIAS\n} $text] \
        [regexp {XM1A X INP TAIL VSS sky130_fd_pr__nfet_01v8 L=4 W=2.65\n\+ nf=1\n} $text]
} -result {1 1 1 1 1}

test loaded-zero {no added capacitance leaves the inputs joined through 0 V} -body {
    set text [::luzcs::wp_sweep::loaded_copy $sweep_schematic 0]
    list [regexp -all {Rwp_|Cwp_} $text] [regexp -all {Vwp_IN[PN] IN[PN]_PIN IN[PN] 0} $text]
} -result {0 2}

test loaded-missing {a netlist without the OTA fails} -body {
    ::luzcs::wp_sweep::loaded_copy [string map {luzcs_ota luzcs_other} $sweep_schematic] 1e-12
} -returnCodes error -match glob -result {*defines luzcs_ota 0 times}

test loaded-2 {a negative capacitance fails} -body {
    ::luzcs::wp_sweep::loaded_copy $sweep_schematic -1e-12
} -returnCodes error -match glob -result {*is not a value in farads}

test finished-1 {the sweep goes on while wp falls above the bound, and stops at or below it} -body {
    list [::luzcs::wp_sweep::finished {wp 20e6 ratio 10} {wp 10e6 ratio 5}] \
        [::luzcs::wp_sweep::finished {wp 3e6 ratio 1.5} {wp 1.9e6 ratio 0.98}] \
        [::luzcs::wp_sweep::finished {} {wp 1.9e6 ratio 1.0}]
} -result {{} {wp reached the bound} {wp reached the bound}}

test finished-2 {a rise of wp ends the sweep with the least ratio, in either order of the last two} -body {
    list [::luzcs::wp_sweep::finished {wp 8.6e6 ratio 4.44} {wp 9.0e6 ratio 4.67}] \
        [::luzcs::wp_sweep::finished {wp 9.0e6 ratio 4.67} {wp 8.6e6 ratio 4.44}]
} -result {{wp rose again, its least 4.44 times the bound} {}}

source [file join $::here .. bench model_curves.tcl]

test model-gain-1 {the model's gain between response rows, in log frequency} -body {
    set rows {{1e6 -10.0 0} {10e6 -30.0 0} {100e6 -40.0 0}}
    list [format %.3f [::luzcs::curves::model_gain_db $rows [expr {sqrt(10) * 1e6}]]] \
        [format %.3f [::luzcs::curves::model_gain_db $rows 10e6]] \
        [format %.3f [::luzcs::curves::model_gain_db $rows 50e6]]
} -result {-20.000 -30.000 -36.990}

test model-gain-2 {a frequency outside the response fails} -body {
    ::luzcs::curves::model_gain_db {{1e6 -10.0 0} {10e6 -30.0 0}} 20e6
} -returnCodes error -match glob -result {*outside the model's response*}

# The new lines of a tone's edits, by their first word
proc tone_lines {mode frequency} {
    set lines [dict create]
    foreach {old new} [::luzcs::datasheet::tone_edits $mode $frequency] {
        dict set lines [lindex $new 0] $new
    }
    return $lines
}

test tone-1 {at the rows' tones the 500 kHz mode keeps its row deck's timing, the 1 MHz mode its step and window after 300 us} -body {
    set slow [tone_lines slow 100e3]
    set fast [tone_lines fast 200e3]
    list [lrange [dict get $slow tran] 1 end] [dict get $slow VIN] \
        [lrange [dict get $fast tran] 1 3] [dict get $fast let]
} -result {{1e-08 5e-05 1e-05 1e-08} {VIN src 0 sin(1.2 0.1 100000)} {5e-09 0.00032 0.0003} {let quadrature = 2*mean(centred*sin(2*pi*200000*k*time_window))}}

test tone-2 {at 20 kHz the 4000 points span four whole periods after at least one period} -body {
    lassign [dict get [tone_lines slow 20e3] tran] word step stop settle
    list [format %.6f [expr {4000 * $step * 20e3}]] [format %.6f [expr {($stop - $settle) * 20e3}]] \
        [format %.1f [expr {$settle * 1e6}]]
} -result {4.000000 4.000000 50.0}

test tone-3 {every edit meets exactly one line of the row decks} -body {
    list [regexp -all {2\*pi\*150000\*k} [::luzcs::datasheet::deck bench/thd.spice "" cells.spice \
            [::luzcs::datasheet::tone_edits slow 150e3] {}]] \
        [regexp -all {tran 1e-08 0.00034 0.0003 1e-08} [::luzcs::datasheet::deck bench/thd_fast.spice "" \
            cells.spice [::luzcs::datasheet::tone_edits fast 100e3] {}]]
} -result {2 1}

test tone-4 {a tone that is not a positive frequency or a mode that does not exist fails} -body {
    list [catch {::luzcs::datasheet::tone_edits slow 0} one] $one \
        [catch {::luzcs::datasheet::tone_edits medium 100e3} two] $two
} -result {1 {tone frequency '0' is not a positive number} 1 {unknown mode 'medium'}}
