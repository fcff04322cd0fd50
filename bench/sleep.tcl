# LUZCS power-down entry: EN falling while a 200 mVpp 100 kHz tone runs at IN

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

namespace eval ::luzcs::sleep {
    variable code 32
    variable edge 20e-6
    variable span 40e-6
    variable tail 5e-6
    # OUT counts as at VSS below this
    variable off_level 10e-3
    # A junction stays off within this of the rails
    variable junction 0.3
}

proc ::luzcs::sleep::deck {header netlist raw} {
    variable code
    variable edge
    variable span
    set root [pwd]
    set text "* LUZCS power-down entry, code $code\n$header\n.include $netlist\n"
    foreach part [::luzcs::filter_parts $netlist] {
        append text ".include [file join $root $part]\n"
    }
    append text ".param code=$code\n.param en_edge=$edge\n"
    append text "VDD vdd 0 {vdd}\nVIN src 0 sin(1.2 0.1 100k)\n"
    append text ".control\ntran 20n [expr {$edge + $span}]\nset filetype=ascii\nwrite $raw\n.endc\n.end"
    return $text
}

# Every voltage of an ASCII raw file: name -> {least highest}, the time
# column, OUT's column and the supply's level at the end
proc ::luzcs::sleep::extremes {path} {
    if {![file exists $path]} {
        error "record $path is missing"
    }
    set handle [open $path r]
    set names {}
    set kinds {}
    set count -1
    while {[gets $handle line] >= 0} {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[string trim $line] eq "Variables:"} {
            for {set i 0} {$i < $count} {incr i} {
                if {[gets $handle line] < 0} {
                    close $handle
                    error "record $path ends inside its variable list"
                }
                lassign [regexp -all -inline {\S+} $line] index name kind
                regexp {^v\((.*)\)$} $name -> name
                lappend names [string tolower $name]
                lappend kinds $kind
            }
        }
        if {[string trim $line] eq "Values:"} {
            break
        }
    }
    if {$count <= 0 || [llength $names] != $count} {
        close $handle
        error "record $path has no variable list"
    }
    foreach required {time out vdd} {
        if {$required ni $names} {
            close $handle
            error "record $path has no column $required"
        }
    }
    set time_column [lsearch -exact $names time]
    set out_column [lsearch -exact $names out]
    set vdd_column [lsearch -exact $names vdd]

    set low [lrepeat $count 1e9]
    set high [lrepeat $count -1e9]
    set times {}
    set outs {}
    set supply {}
    set values {}
    set points 0
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set value [lindex $fields end]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            close $handle
            error "record $path, point $points: '$value' is not a number"
        }
        lappend values $value
        if {[llength $values] == $count} {
            for {set i 0} {$i < $count} {incr i} {
                set v [lindex $values $i]
                if {$v < [lindex $low $i]} {
                    lset low $i $v
                }
                if {$v > [lindex $high $i]} {
                    lset high $i $v
                }
            }
            lappend times [lindex $values $time_column]
            lappend outs [lindex $values $out_column]
            set supply [lindex $values $vdd_column]
            set values {}
            incr points
        }
    }
    close $handle
    if {[llength $values] != 0 || $points < 2} {
        error "record $path ends inside a point or holds none"
    }

    set ranges [dict create]
    foreach name $names kind $kinds lo $low hi $high {
        if {$kind eq "voltage"} {
            dict set ranges $name [list $lo $hi]
        }
    }
    return [dict create ranges $ranges times $times outs $outs supply $supply]
}

proc ::luzcs::sleep::main {} {
    variable edge
    variable tail
    variable off_level
    variable junction
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]

    set raw [file join $folder sleep.raw]
    file delete $raw
    ::luzcs::run_deck $folder sleep [deck $header $::env(SIGNOFF_NETLIST) $raw]
    set record [extremes $raw]
    set supply [dict get $record supply]

    # Lowest and highest node over the whole run
    set lowest {"" 1e9}
    set highest {"" -1e9}
    dict for {name range} [dict get $record ranges] {
        lassign $range lo hi
        if {$lo < [lindex $lowest 1]} {
            set lowest [list $name $lo]
        }
        if {$hi > [lindex $highest 1]} {
            set highest [list $name $hi]
        }
    }

    # OUT: first time below the off level after the edge, and its level at the end
    set stop [lindex [dict get $record times] end]
    set fall ""
    set final {}
    foreach time [dict get $record times] out [dict get $record outs] {
        if {$time > $edge && $fall eq "" && abs($out) < $off_level} {
            set fall [expr {$time - $edge}]
        }
        if {$time >= $stop - $tail} {
            lappend final [expr {abs($out)}]
        }
    }
    if {$fall eq ""} {
        error "OUT never reaches VSS after EN falls"
    }

    puts [format "out_fall_us = %.3f" [expr {$fall * 1e6}]]
    puts [format "out_end_mv = %.4f" [expr {[::tcl::mathfunc::max {*}$final] * 1e3}]]
    puts [format "lowest_node_v = %.4f" [lindex $lowest 1]]
    puts [format "highest_over_vdd_v = %.4f" [expr {[lindex $highest 1] - $supply}]]
    puts "lowest node: [lindex $lowest 0]"
    puts "highest node: [lindex $highest 0]"
    if {[lindex $lowest 1] < -$junction || [lindex $highest 1] > $supply + $junction} {
        puts "junction_ok = 0"
    } else {
        puts "junction_ok = 1"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::sleep::main message]} {
        puts stderr "sleep: $message"
        exit 1
    }
}
