# LUZCS wake-up: EN rising after a power-up with EN at VSS, codes 0, 32 and 63

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

namespace eval ::luzcs::wake {
    variable codes {0 32 63}
    # The supply is up at 10 us; EN rises in 5 ns at the edge and the run
    # goes on for the span, whose last 5 us give OUT's final value.
    variable edge 30e-6
    variable span 80e-6
    variable tail 5e-6
    variable band 2e-3
    # OUT must sit at VSS before the edge, as the power-down rows require
    variable off_level 10e-3
}

proc ::luzcs::wake::deck {header netlist code record} {
    variable edge
    variable span
    set root [pwd]
    set text "* LUZCS wake-up, code $code\n$header\n.include $netlist\n"
    foreach part [::luzcs::filter_parts $netlist] {
        append text ".include [file join $root $part]\n"
    }
    append text ".param code=$code\n.param en_start=0 en_edge=$edge\n"
    append text "VDD vdd 0 pwl(0 0 10u {vdd})\nVIN src 0 dc 1.2\n"
    append text ".control\nsave v(out)\ntran 20n [expr {$edge + $span}]\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata $record v(out)\n.endc\n.end"
    return $text
}

# Time from the edge to OUT's last exit from the band about its final value
proc ::luzcs::wake::settling {table} {
    variable edge
    variable tail
    variable band
    variable off_level
    set times [::luzcs::column $table time]
    set values [::luzcs::column $table v(out)]
    set stop [lindex $times end]
    if {$stop < $edge + 2 * $tail} {
        error "the record ends at [format %.3g $stop] s, before the run's end"
    }

    set before {}
    set final {}
    foreach time $times value $values {
        if {$time <= $edge && $time >= $edge - $tail} {
            lappend before $value
        } elseif {$time >= $stop - $tail} {
            lappend final $value
        }
    }
    if {[llength $before] == 0 || [llength $final] == 0} {
        error "the record holds no points before the edge or at its end"
    }
    set low [::tcl::mathfunc::max {*}[lmap value $before {expr {abs($value)}}]]
    if {$low > $off_level} {
        error [format "OUT sits at %.1f mV before EN rises, not at VSS" [expr {$low * 1e3}]]
    }
    set level [expr {[::tcl::mathop::+ {*}$final] / [llength $final]}]
    set drift [expr {[::tcl::mathfunc::max {*}$final] - [::tcl::mathfunc::min {*}$final]}]
    if {$drift > $band / 4} {
        error [format "OUT still moves by %.2f mV at the end of the run" [expr {$drift * 1e3}]]
    }

    # Last point outside the band, then the crossing into it
    set last -1
    for {set i [expr {[llength $times] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $times $i] < $edge} {
            break
        }
        if {abs([lindex $values $i] - $level) > $band} {
            set last $i
            break
        }
    }
    if {$last < 0 || $last == [llength $times] - 1} {
        error "OUT never leaves or never enters the band about its final value"
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set e0 [expr {abs([lindex $values $last] - $level) - $band}]
    set e1 [expr {abs([lindex $values [expr {$last + 1}]] - $level) - $band}]
    set crossing [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
    return [dict create wake [expr {$crossing - $edge}] level $level]
}

proc ::luzcs::wake::main {} {
    variable codes
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]

    set results {}
    foreach code $codes {
        set record [file join $folder wake_$code.dat]
        file delete $record
        ::luzcs::run_deck $folder wake_$code [deck $header $::env(SIGNOFF_NETLIST) $code $record]
        set result [settling [::luzcs::read_table $record]]
        puts [format "wake_code%d_us = %.2f" $code [expr {[dict get $result wake] * 1e6}]]
        puts [format "out_code%d_v = %.4f" $code [dict get $result level]]
        # least_by finds the largest through the negated time
        lappend results [dict merge $result [dict create code $code late [expr {-[dict get $result wake]}]]]
    }
    set worst [::luzcs::least_by $results late]
    puts [format "wake_us = %.2f" [expr {[dict get $worst wake] * 1e6}]]
    puts "worst code: [dict get $worst code]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::wake::main message]} {
        puts stderr "wake: $message"
        exit 1
    }
}
