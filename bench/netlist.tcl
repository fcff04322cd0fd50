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

# A SPICE number with its scale suffix, in SI units
proc ::luzcs::netlist::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string is double -strict $word]} {
        return $word
    }
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])[a-z]*$} $word -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    error "'$word' is not a SPICE number"
}
