# LUZCS wake-up: EN rising after a power-up with EN at VSS, codes 0, 32 and 63, FSEL at VSS and VDD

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

# A run from the supply's ramp with the filter in the fixture. `parameters`
# are .param settings made after the fixture, so that they win, `source` is
# the value of the source ahead of IN, and `vectors` are saved and written to
# the record.
proc ::luzcs::wake::powerup_deck {title header netlist parameters source stop vectors record} {
    set root [pwd]
    set text "* LUZCS $title\n$header\n.include $netlist\n"
    foreach part [::luzcs::filter_parts $netlist] {
        append text ".include [file join $root $part]\n"
    }
    foreach setting $parameters {
        append text ".param $setting\n"
    }
    append text "VDD vdd 0 pwl(0 0 10u {vdd})\nVIN src 0 $source\n"
    append text ".control\nsave [join $vectors]\ntran 20n $stop\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata $record [join $vectors]\n.endc\n.end"
    return $text
}

proc ::luzcs::wake::deck {header netlist code record {fsel 0}} {
    variable edge
    variable span
    if {$fsel ni {0 1}} {
        error "fsel '$fsel' is neither 0 nor 1"
    }
    set parameters [list code=$code "en_start=0 en_edge=$edge" fsel=$fsel]
    return [powerup_deck "wake-up, code $code, FSEL at $fsel" $header $netlist $parameters "dc 1.2" \
        [expr {$edge + $span}] v(out) $record]
}

# Time at which OUT last enters the band about level, after `from`, found by
# linear interpolation between the last point outside and the next one.
# Empty when no point after `from` lies outside the band.
proc ::luzcs::wake::band_entry {times values level band from} {
    set last -1
    for {set i [expr {[llength $times] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $times $i] < $from} {
            break
        }
        if {abs([lindex $values $i] - $level) > $band} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return ""
    }
    if {$last == [llength $times] - 1} {
        error "OUT never enters the band about its final value"
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set e0 [expr {abs([lindex $values $last] - $level) - $band}]
    set e1 [expr {abs([lindex $values [expr {$last + 1}]] - $level) - $band}]
    return [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
}

# The time and OUT columns of a record that reaches the run's end
proc ::luzcs::wake::out_columns {table stop} {
    set times [::luzcs::column $table time]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "the record ends at [format %.4g [lindex $times end]] s, before the run's end"
    }
    return [list $times [::luzcs::column $table v(out)]]
}

# Time from the edge to OUT's last exit from the band about its final value
proc ::luzcs::wake::settling {table} {
    variable edge
    variable span
    variable tail
    variable band
    variable off_level
    lassign [out_columns $table [expr {$edge + $span}]] times values
    set stop [lindex $times end]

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

    set crossing [band_entry $times $values $level $band $edge]
    if {$crossing eq ""} {
        error "OUT never leaves the band about its final value"
    }
    return [dict create wake [expr {$crossing - $edge}] level $level]
}

# The codes' runs in one mode, each printed, then the longest wake-up. `tag`
# goes into each record's and figure's name.
proc ::luzcs::wake::mode {folder header fsel tag} {
    variable codes
    set results {}
    foreach code $codes {
        set name wake_$tag$code
        set record [file join $folder $name.dat]
        file delete $record
        ::luzcs::run_deck $folder $name [deck $header $::env(SIGNOFF_NETLIST) $code $record $fsel]
        set result [settling [::luzcs::read_table $record]]
        puts [format "wake_${tag}code%d_us = %.2f" $code [expr {[dict get $result wake] * 1e6}]]
        puts [format "out_${tag}code%d_v = %.4f" $code [dict get $result level]]
        lappend results [dict merge $result [dict create code $code]]
    }
    return [::luzcs::largest_by $results wake]
}

proc ::luzcs::wake::main {} {
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]

    set worst [mode $folder $header 0 ""]
    puts [format "wake_us = %.2f" [expr {[dict get $worst wake] * 1e6}]]
    puts "worst code: [dict get $worst code]"

    set worst [mode $folder $header 1 fast_]
    puts [format "wake_fast_us = %.2f" [expr {[dict get $worst wake] * 1e6}]]
    puts "worst code with FSEL at VDD: [dict get $worst code]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::wake::main message]} {
        puts stderr "wake: $message"
        exit 1
    }
}
