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

# Logical lines, each as {cell line}, where cell is the subcircuit that holds
# the line in lower case, or empty outside one and on .subckt and .ends lines
proc ::luzcs::netlist::owned_lines {text} {
    set owned {}
    set current ""
    foreach line [logical_lines $text] {
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$keyword eq ".subckt"} {
            lappend owned [list "" $line]
            set current [string tolower [lindex [regexp -all -inline {\S+} $line] 1]]
        } elseif {$keyword eq ".ends"} {
            set current ""
            lappend owned [list "" $line]
        } else {
            lappend owned [list $current $line]
        }
    }
    return $owned
}

# Subcircuits of a SPICE text: name -> list of instance lines
proc ::luzcs::netlist::subcircuits {text} {
    set cells [dict create]
    foreach entry [owned_lines $text] {
        lassign $entry cell line
        set line [string trim $line]
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$keyword eq ".subckt"} {
            dict set cells [string tolower [lindex [regexp -all -inline {\S+} $line] 1]] {}
        } elseif {$cell ne "" && [string match x* $keyword]} {
            dict lappend cells $cell $line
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
