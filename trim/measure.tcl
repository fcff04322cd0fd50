# Measurements on ngspice records, shared by the trim procedure and the bench posts

namespace eval ::luzcs {
    namespace export read_table column value_at crossing_frequency nearer_code phase_margin \
        rh_bound wp_from_phase smallest least_by largest_by
}

# Read a whitespace table written by ngspice's wrdata (wr_singlescale, wr_vecnames).
# The first line names the columns; every other line holds one number per column.
proc ::luzcs::read_table {path} {
    if {![file exists $path]} {
        error "record $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "record $path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "record $path has no header line"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "record $path, line $row: [llength $fields] fields for [llength $names] columns"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "record $path, line $row: '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

proc ::luzcs::column {table name} {
    if {![dict exists $table $name]} {
        error "record has no column '$name' (has [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# Linear interpolation in frequency. The frequency column must rise.
proc ::luzcs::value_at {table name frequency} {
    set frequencies [column $table frequency]
    set values [column $table $name]
    if {$frequency == [lindex $frequencies 0]} {
        return [lindex $values 0]
    }
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set low [lindex $frequencies [expr {$i - 1}]]
        set high [lindex $frequencies $i]
        if {$high <= $low || $low <= 0} {
            error "record frequencies do not rise at row $i"
        }
        if {$frequency >= $low && $frequency <= $high} {
            set share [expr {($frequency - $low) / ($high - $low)}]
            set before [lindex $values [expr {$i - 1}]]
            return [expr {$before + $share * ([lindex $values $i] - $before)}]
        }
    }
    error "frequency $frequency Hz lies outside the record"
}

# First frequency at which the phase falls through the target, found by
# linear interpolation in log frequency.
proc ::luzcs::crossing_frequency {table name target} {
    set frequencies [column $table frequency]
    set phases [column $table $name]
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set low [lindex $frequencies [expr {$i - 1}]]
        set high [lindex $frequencies $i]
        if {$high <= $low || $low <= 0} {
            error "record frequencies do not rise at row $i"
        }
        set before [lindex $phases [expr {$i - 1}]]
        set after [lindex $phases $i]
        if {$before > $target && $after <= $target} {
            set share [expr {($before - $target) / ($before - $after)}]
            return [expr {$low * pow($high / $low, $share)}]
        }
    }
    error "phase never falls through $target degrees in the record"
}

# Of two neighbouring codes, the one whose phase lies nearer the target.
# A tie keeps the lower code.
proc ::luzcs::nearer_code {code phase nextcode nextphase target} {
    if {abs($nextphase - $target) < abs($phase - $target)} {
        return $nextcode
    }
    return $code
}

# Routh-Hurwitz bound on the OTA pole for the two-OTA, two-grounded-capacitor
# low-pass with equal OTA poles (Metin et al., Trade-offs in the OTA-based
# analog filter design, section 3.2). Result in rad/s.
proc ::luzcs::rh_bound {gm1 gm2 c1 c2} {
    foreach value [list $gm1 $gm2 $c1 $c2] {
        if {![string is double -strict $value] || $value <= 0} {
            error "bound needs positive gm and C, got '$value'"
        }
    }
    return [expr {2.0 * $gm1 / $c1 - $gm2 / (2.0 * $c2)}]
}

# Single pole with the same excess phase at w0 as the OTA's output current.
# A mirror-loaded OTA has a pole-zero doublet, so we never search for -45 degrees.
proc ::luzcs::wp_from_phase {w0 phase} {
    if {![string is double -strict $phase] || ![string is double -strict $w0] || $w0 <= 0} {
        error "wp needs a phase and a positive w0, got '$phase' at '$w0'"
    }
    if {$phase >= 0 || $phase <= -90} {
        error "excess phase $phase degrees at w0 is not a lag below 90 degrees"
    }
    set radians [expr {-$phase * acos(-1) / 180.0}]
    return [expr {$w0 / tan($radians)}]
}

proc ::luzcs::smallest {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set least [lindex $values 0]
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
    }
    return $least
}

# Figures of the ota bench record: gm at the lowest frequency, C and phase
# at w0, the smaller wp of the two OTAs and its ratio to the bound.
proc ::luzcs::ota_figures {table f0} {
    set w0 [expr {2 * acos(-1) * $f0}]
    foreach index {1 2} {
        set gm$index [lindex [column $table gm$index] 0]
        set c$index [value_at $table c$index $f0]
        set low [lindex [column $table ph$index] 0]
        if {abs($low) > 5} {
            error "OTA$index phase is $low degrees at the lowest frequency, not a positive transconductance"
        }
        lappend poles [wp_from_phase $w0 [value_at $table ph$index $f0]]
    }
    set bound [rh_bound $gm1 $gm2 $c1 $c2]
    if {$bound <= 0} {
        error "bound [format %.4g $bound] rad/s is not positive"
    }
    set wp [smallest $poles]
    return [dict create wp $wp bound $bound ratio [expr {$wp / $bound}] \
        gm1 $gm1 gm2 $gm2 c1 $c1 c2 $c2]
}

# Phase margin of a loop-gain record (columns magnitude and phase in degrees).
# The loop must start as negative feedback, with a gain above one and a phase
# near zero, so a loop broken with the wrong sign can't read as a margin.
proc ::luzcs::phase_margin {table} {
    set frequencies [column $table frequency]
    set magnitudes [column $table magnitude]
    set phases [column $table phase]
    if {[lindex $magnitudes 0] <= 1} {
        error "loop gain [format %.3g [lindex $magnitudes 0]] at the lowest frequency is not above one"
    }
    if {abs([lindex $phases 0]) > 45} {
        error "loop phase [format %.1f [lindex $phases 0]] degrees at the lowest frequency is not negative feedback"
    }
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set low [lindex $frequencies [expr {$i - 1}]]
        set high [lindex $frequencies $i]
        if {$high <= $low || $low <= 0} {
            error "record frequencies do not rise at row $i"
        }
        set before [lindex $magnitudes [expr {$i - 1}]]
        set after [lindex $magnitudes $i]
        if {$before > 1 && $after <= 1} {
            set share [expr {log($before) / (log($before) - log($after))}]
            set crossing [expr {$low * pow($high / $low, $share)}]
            set phase [value_at $table phase $crossing]
            return [dict create margin [expr {180 + $phase}] frequency $crossing]
        }
    }
    error "loop gain never falls through one in the record"
}

# The entry (a dict) with the smallest value under key
proc ::luzcs::least_by {entries key} {
    if {[llength $entries] == 0} {
        error "no entries to compare"
    }
    set least [lindex $entries 0]
    foreach entry $entries {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "'[dict get $entry $key]' under $key is not a number"
        }
        if {[dict get $entry $key] < [dict get $least $key]} {
            set least $entry
        }
    }
    return $least
}

# The entry with the largest magnitude under key
proc ::luzcs::largest_by {entries key} {
    set negated [lmap entry $entries {dict merge $entry [dict create negated [expr {-abs([dict get $entry $key])}]]}]
    return [dict remove [least_by $negated negated] negated]
}
