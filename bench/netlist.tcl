# SPICE netlist reading for the benches that look inside the supplied cells

namespace eval ::luzcs::netlist {}

# Logical lines of a SPICE text, continuations joined
proc ::luzcs::netlist::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuits of a SPICE text: name -> list of instance lines
proc ::luzcs::netlist::subcircuits {text} {
    set cells [dict create]
    set current ""
    foreach line [logical_lines $text] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            dict set cells $current {}
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* $keyword]} {
            dict lappend cells $current $line
        }
    }
    return $cells
}

# The subcircuit or model an instance line calls: its last word without '='
proc ::luzcs::netlist::callee {line} {
    set callee ""
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set callee [string tolower $word]
    }
    return $callee
}
