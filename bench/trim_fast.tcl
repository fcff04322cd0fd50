# LUZCS 1 MHz mode: the production trim in the 500 kHz mode at 27 C and 1.8 V, then f0 with
# FSEL at VDD and the code held, at the point

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

namespace eval ::luzcs::fast {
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
    set slow [::luzcs::mode_f0 $folder $header $code 0 $netlist]
    set fast [::luzcs::mode_f0 $folder $header $code 1 $netlist]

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
