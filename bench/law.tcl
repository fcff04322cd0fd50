# LUZCS gm law: f0 against trim code, and the exponent of gm against tail current between codes

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

namespace eval ::luzcs::law {
    variable codes {0 16 32 48 63}
}

# Each tail carries 16 + code units, and f0 follows gm, so between two codes
# gm goes as the tail current to this power
proc ::luzcs::law::exponent {code_low f0_low code_high f0_high} {
    foreach value [list $f0_low $f0_high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "f0 must be positive, got '$value'"
        }
    }
    if {$code_high <= $code_low} {
        error "codes must rise, got $code_low then $code_high"
    }
    return [expr {log($f0_high / $f0_low) / log((16.0 + $code_high) / (16.0 + $code_low))}]
}

proc ::luzcs::law::main {} {
    variable codes
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]

    set previous {}
    foreach code $codes {
        set f0 [::luzcs::measure_f0 $folder $header $code]
        puts [format "f0_code%d_khz = %.2f" $code [expr {$f0 / 1e3}]]
        if {$previous ne ""} {
            lassign $previous code_low f0_low
            puts [format "gm_exponent_%d_%d = %.3f" $code_low $code [exponent $code_low $f0_low $code $f0]]
        }
        set previous [list $code $f0]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::law::main message]} {
        puts stderr "law: $message"
        exit 1
    }
}
