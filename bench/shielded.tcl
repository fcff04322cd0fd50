# LUZCS shielded: untrimmed f0 at mid-code with the MIM top plates' metal4 taken as shielded

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

# The kit's Magic extraction rules count metal4 over metal3 at 84.03 aF/um2 and
# keep the MIM layer out of the plane stack, so the metal4 sheet on every MIM
# top plate is charged to the bottom plate although the top plate lies between
# them. The generator insets that sheet 0.195 um inside the plate on each side.
# Only the capacitor array is corrected, since its over-count is what moves f0.
namespace eval ::luzcs::shielded {
    variable overlap 84.03e-18
    variable inset 0.39
    variable array luzcs_caps
}

# Parameters name=value of an instance line, names in lower case
proc ::luzcs::shielded::parameters {words} {
    set found [dict create]
    foreach word $words {
        if {[regexp {^([^=]+)=(.+)$} $word -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# The netlist with each MIM's over-count in the array taken off the wiring
# capacitor between its plates' nets: {text removed}, removed in farads by
# "cell top bottom"
proc ::luzcs::shielded::correct {text} {
    variable overlap
    variable inset
    variable array
    set target $array

    set owned [::luzcs::netlist::owned_lines $text]

    # over-count by cell and pair of nets
    set owed [dict create]
    foreach entry $owned {
        lassign $entry cell line
        set words [regexp -all -inline {\S+} $line]
        if {$cell eq $target && [string match -nocase x* [lindex $words 0]]
                && [::luzcs::netlist::callee $line] eq "sky130_fd_pr__cap_mim_m3_1"} {
            lassign [lrange $words 1 2] top bottom
            if {[string equal -nocase $top $bottom]} {
                continue
            }
            set values [parameters $words]
            foreach key {w l} {
                if {![dict exists $values $key]} {
                    error "MIM in $cell has no $key: $line"
                }
            }
            set width [::luzcs::netlist::number [dict get $values w]]
            set length [::luzcs::netlist::number [dict get $values l]]
            set key [list $cell [string toupper $top] [string toupper $bottom]]
            if {![dict exists $owed $key]} {
                dict set owed $key 0
            }
            dict set owed $key [expr {[dict get $owed $key] + $overlap * ($width - $inset) * ($length - $inset)}]
        }
    }
    if {[dict size $owed] == 0} {
        error "the netlist holds no MIM in $target"
    }

    # take it off the capacitor that the extraction wrote between the same nets
    set out {}
    set paid [dict create]
    foreach entry $owned {
        lassign $entry cell line
        set words [regexp -all -inline {\S+} $line]
        if {$cell eq $target && [string match -nocase c* [lindex $words 0]] && [llength $words] >= 4} {
            lassign [lrange $words 1 3] first second value
            foreach key [list [list $cell [string toupper $first] [string toupper $second]] \
                    [list $cell [string toupper $second] [string toupper $first]]] {
                if {[dict exists $owed $key] && ![dict exists $paid $key]} {
                    set left [expr {[::luzcs::netlist::number $value] - [dict get $owed $key]}]
                    if {$left < 0} {
                        error "[lindex $words 0] in $cell holds less than the MIM over-count"
                    }
                    set words [lreplace $words 3 3 [format %.6g $left]]
                    dict set paid $key [dict get $owed $key]
                    break
                }
            }
            set line [join $words " "]
        }
        lappend out $line
    }
    foreach key [dict keys $owed] {
        if {![dict exists $paid $key]} {
            error "no wiring capacitor between [lrange $key 1 2] in [lindex $key 0]: the bench needs the extracted array"
        }
    }
    return [list [join $out \n] $paid]
}

proc ::luzcs::shielded::main {} {
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    lassign [correct [::luzcs::read_file $::env(SIGNOFF_NETLIST)]] text paid
    set netlist [file join $folder shielded_cells.spice]
    ::luzcs::write_file $netlist $text

    dict for {key value} $paid {
        puts [format "removed_%s_%s_ff = %.1f" [lindex $key 0] [string tolower [lindex $key 1]] \
            [expr {$value * 1e15}]]
    }
    set f0 [::luzcs::measure_f0 $folder [::luzcs::read_file $::env(SIGNOFF_HEADER)] 32 $netlist]
    puts [format "f0_khz = %.3f" [expr {$f0 / 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::shielded::main message]} {
        puts stderr "shielded: $message"
        exit 1
    }
}
