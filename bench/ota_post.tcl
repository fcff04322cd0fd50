# Post-processing of the ota bench record

source [file join [file dirname [file normalize [info script]]] .. trim measure.tcl]

if {[catch {
    set figures [::luzcs::ota_figures [::luzcs::read_table [file join $env(SIGNOFF_DIR) ota.dat]] 500e3]
} message]} {
    puts stderr "ota post: $message"
    exit 1
}
puts [format "wp_mrad = %.4g" [expr {[dict get $figures wp] / 1e6}]]
puts [format "bound_mrad = %.4g" [expr {[dict get $figures bound] / 1e6}]]
puts [format "wp_ratio = %.4g" [dict get $figures ratio]]
