# LUZCS 1 MHz mode: the production trim in the 500 kHz mode at 27 C and 1.8 V, then f0 with
# FSEL at VDD and the code held, at the point

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

namespace eval ::luzcs::fast {
    variable start 100e3
    variable stop 10e6
    variable fixture bench/fixture.spice
}

# The production trim reads the fixture's FSEL level, so the fixture must
# drive FSEL and leave it at 0 unless a deck says otherwise.
proc ::luzcs::fast::fixture_level {path} {
    if {![file readable $path]} {
        error "there is no fixture $path"
    }
    set levels {}
    foreach line [split [::luzcs::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]
                && [regexp -nocase {\mfsel\s*=\s*([^\s]+)} $line -> level]} {
            lappend levels $level
        }
    }
    if {[llength $levels] != 1} {
        error "$path sets fsel [llength $levels] times, not once"
    }
    set level [lindex $levels 0]
    if {$level ne "0"} {
        error "$path leaves fsel at '$level', not 0, so the trim would not run in the 500 kHz mode"
    }
    return $level
}

proc ::luzcs::fast::check_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code >= $::luzcs::codes} {
        error "code '$code' is not a trim code from 0 to [expr {$::luzcs::codes - 1}]"
    }
}

# The filter in the fixture with FSEL at `fsel` (0 or 1), its phase from IN
# to OUT into `record`
proc ::luzcs::fast::deck {header netlist code fsel record} {
    variable start
    variable stop
    check_code $code
    if {$fsel ni {0 1}} {
        error "fsel '$fsel' is neither 0 nor 1"
    }
    set root [pwd]
    set text "* LUZCS f0 with FSEL at $fsel, code $code\n$header\n.include $netlist\n"
    foreach part [::luzcs::filter_parts $netlist] {
        append text ".include [file join $root $part]\n"
    }
    append text ".param code=$code\n.param fsel=$fsel\n"
    append text "VDD vdd 0 {vdd}\nVIN src 0 dc 1.2 ac 1\n"
    append text ".control\nsave v(in) v(out)\nac dec 200 $start $stop\n"
    append text "let ph = cph(v(out)/v(in))*180/pi\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata $record ph\n.endc\n.end"
    return $text
}

# -90 degree frequency of a phase record. The phase must start in the
# passband, so that a record whose f0 lies below the sweep can't pass.
proc ::luzcs::fast::f0 {table} {
    set phases [::luzcs::column $table ph]
    if {[lindex $phases 0] <= -45} {
        error [format "phase is %.1f degrees at the start of the record, not in the passband" \
            [lindex $phases 0]]
    }
    return [::luzcs::crossing_frequency $table ph $::luzcs::target]
}

proc ::luzcs::fast::measure {folder header netlist code fsel} {
    set name f0_fsel$fsel
    set record [file join $folder $name.dat]
    file delete $record
    ::luzcs::run_deck $folder $name [deck $header $netlist $code $fsel $record]
    return [f0 [::luzcs::read_table $record]]
}

proc ::luzcs::fast::main {} {
    variable fixture
    ::luzcs::require_environment
    fixture_level $fixture
    set folder $::env(SIGNOFF_DIR)
    set netlist $::env(SIGNOFF_NETLIST)

    set trim_header [::luzcs::trim_header $::env(SIGNOFF_HEADER)]
    set result [::luzcs::trim_search [list ::luzcs::tone_phase $folder $trim_header]]
    set code [dict get $result code]

    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]
    set slow [measure $folder $header $netlist $code 0]
    set fast [measure $folder $header $netlist $code 1]

    puts "code = $code"
    puts [format "tone_phase_deg = %.3f" [dict get $result phase]]
    puts [format "f0_slow_khz = %.3f" [expr {$slow / 1e3}]]
    puts [format "f0_khz = %.3f" [expr {$fast / 1e3}]]
    puts [format "mode_ratio = %.4f" [expr {$fast / $slow}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::fast::main message]} {
        puts stderr "trim fast: $message"
        exit 1
    }
}
