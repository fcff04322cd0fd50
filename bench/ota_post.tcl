# Post-processing of the ota bench record, read at the filter's nominal f0 in Hz
# (500 kHz unless given, 1 MHz for the fast mode's bench)

source [file join [file dirname [file normalize [info script]]] .. trim measure.tcl]

proc ::luzcs::ota_post {folder arguments} {
    if {[llength $arguments] > 1} {
        error "usage: ota_post.tcl ?F0_HZ?"
    }
    set f0 500e3
    if {[llength $arguments] == 1} {
        set f0 [lindex $arguments 0]
        if {![string is double -strict $f0] || $f0 <= 0} {
            error "f0 '$f0' is not a frequency in Hz"
        }
    }
    set figures [::luzcs::ota_figures [::luzcs::read_table [file join $folder ota.dat]] $f0]
    return [list \
        [format "wp_mrad = %.4g" [expr {[dict get $figures wp] / 1e6}]] \
        [format "bound_mrad = %.4g" [expr {[dict get $figures bound] / 1e6}]] \
        [format "wp_ratio = %.4g" [dict get $figures ratio]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::luzcs::ota_post $env(SIGNOFF_DIR) $argv} lines]} {
        puts stderr "ota post: $lines"
        exit 1
    }
    puts [join $lines \n]
}
