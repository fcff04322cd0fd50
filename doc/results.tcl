# Datasheet results and margins tables from a sign-off run's report and values
# usage: tclsh doc/results.tcl build/signoff/luzcs doc/results.rst doc/margins.rst

package require json

namespace eval ::luzcs::results {
    variable corners {tt ss_cold ff_hot}

    # What each row is judged on; every other row is the transistors of the filter
    variable sources {
        model_mid "model"
        model_f0 "model against extracted"
        noise "extracted, .noise estimate"
    }
}

proc ::luzcs::results::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# One CSV line, with quoted fields that may hold commas
proc ::luzcs::results::csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[string index $line 0] eq "\""} {
            set end [string first "\"" $line 1]
            if {$end < 0} {
                error "unclosed quote in '$line'"
            }
            lappend fields [string range $line 1 [expr {$end - 1}]]
            set line [string range $line [expr {$end + 2}] end]
        } else {
            set end [string first , $line]
            if {$end < 0} {
                lappend fields $line
                break
            }
            lappend fields [string range $line 0 [expr {$end - 1}]]
            set line [string range $line [expr {$end + 1}] end]
        }
    }
    return $fields
}

proc ::luzcs::results::shown {value} {
    if {![string is double -strict $value]} {
        error "value '$value' is not a number"
    }
    if {$value != 0 && abs($value) < 1} {
        return [format %.3f $value]
    }
    return [format %#.4g $value]
}

proc ::luzcs::results::cell {values} {
    if {[llength $values] == 0} {
        return "--"
    }
    set values [lsort -real $values]
    if {[llength $values] == 1} {
        return [shown [lindex $values 0]]
    }
    return "[shown [lindex $values 0]] to [shown [lindex $values end]]"
}

# Rows of values.csv: for each row its unit and its figures as {where value}
proc ::luzcs::results::read_values {path} {
    variable corners
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv has an unknown header '[lindex $lines 0]'"
    }
    set figures [dict create]
    set units [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "values.csv line '$line' has [llength $fields] fields"
        }
        lassign $fields row where value unit
        if {[lindex [split $where " ,"] 0] ni $corners} {
            error "values.csv line '$line' names no corner"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "values.csv line '$line' holds no number"
        }
        dict lappend figures $row [list $where $value]
        dict set units $row $unit
    }
    return [dict create figures $figures units $units]
}

# The judged rows of a report, each {name limit status}, the stretch rows
# from its notes, with "stretch" in their status
proc ::luzcs::results::report_rows {report} {
    set rows {}
    foreach item [dict get $report checks spec items] {
        if {![regexp {\(([^)]*)\)} [dict get $item text] -> limit]} {
            set limit "see run"
        }
        lappend rows [list [dict get $item name] $limit [dict get $item status]]
    }
    set notes [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}]
    foreach note $notes {
        if {[regexp {^stretch row ([^,\s]+), ([^:]+): [^(]*(?:\(([^)]*)\))?} $note -> name status limit]} {
            lappend rows [list $name [expr {$limit eq "" ? "no limit" : $limit}] "stretch, $status"]
        }
    }
    return $rows
}

# Lower and upper bound of a limit as the report words it, "" where there is none
proc ::luzcs::results::bounds {limit} {
    set low ""
    set high ""
    foreach part [split $limit ,] {
        if {![regexp {^at (least|most) (\S+)$} [string trim $part] -> side bound]} {
            error "limit '$limit' is neither 'at least' nor 'at most' a number"
        }
        if {$side eq "least"} {
            set low $bound
        } else {
            set high $bound
        }
    }
    foreach bound [list $low $high] {
        if {$bound ne "" && ![string is double -strict $bound]} {
            error "limit '$limit' holds '$bound', not a number"
        }
    }
    return [list $low $high]
}

# The figure nearest its limit, where it was taken and its margin, positive
# where it is met. A two-sided row's margin is to the nearer bound.
proc ::luzcs::results::margin {figures low high} {
    if {$low eq "" && $high eq ""} {
        error "the row has no limit"
    }
    if {[llength $figures] == 0} {
        error "the row has no figure"
    }
    set worst {}
    foreach figure $figures {
        lassign $figure where value
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "figure '$value' at $where is not a number"
        }
        set distances {}
        if {$low ne ""} {
            lappend distances [expr {$value - $low}]
        }
        if {$high ne ""} {
            lappend distances [expr {$high - $value}]
        }
        set distance [::tcl::mathfunc::min {*}$distances]
        if {[llength $worst] == 0 || $distance < [lindex $worst 2]} {
            set worst [list $value $where $distance]
        }
    }
    return $worst
}

proc ::luzcs::results::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc ::luzcs::results::results_table {rows values header} {
    variable corners
    variable sources
    set figures [dict get $values figures]
    set units [dict get $values units]
    set out $header
    lappend out ".. list-table::" "   :header-rows: 1" "" "   * - Row" "     - Limit"
    foreach corner $corners {
        lappend out "     - $corner"
    }
    lappend out "     - Verdict" "     - From"
    foreach row $rows {
        lassign $row name limit status
        set unit [expr {[dict exists $units $name] ? [dict get $units $name] : ""}]
        set found [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
        lappend out "   * - $name" "     - [string trim "$limit $unit"]"
        foreach corner $corners {
            set here {}
            foreach figure $found {
                if {[lindex [split [lindex $figure 0] " ,"] 0] eq $corner} {
                    lappend here [lindex $figure 1]
                }
            }
            lappend out "     - [cell $here]"
        }
        lappend out "     - $status" \
            "     - [expr {[dict exists $sources $name] ? [dict get $sources $name] : "extracted"}]"
    }
    return $out
}

# A row that the run could not measure everywhere fails the table, since its
# worst figure may be missing. A stretch row may have no limit, and then has
# no margin.
proc ::luzcs::results::margins_table {rows values header} {
    set figures [dict get $values figures]
    set units [dict get $values units]
    set out $header
    lappend out ".. list-table::" "   :header-rows: 1" "" \
        "   * - Row" "     - Limit" "     - Worst" "     - Where" "     - Margin"
    foreach row $rows {
        lassign $row name limit status
        if {![dict exists $figures $name]} {
            error "row $name has no figure in values.csv"
        }
        if {$status eq "error"} {
            error "row $name has figures, but the run could not measure it everywhere"
        }
        set unit [dict get $units $name]
        if {$limit eq "no limit"} {
            lappend out "   * - $name" "     - no limit" "     - --" "     - --" "     - --"
            continue
        }
        if {[catch {margin [dict get $figures $name] {*}[bounds $limit]} worst]} {
            error "row $name: $worst"
        }
        lassign $worst value where distance
        lappend out "   * - $name" "     - [string trim "$limit $unit"]" "     - [shown $value]" \
            "     - $where" "     - [string trim "[shown $distance] $unit"]"
    }
    return $out
}

proc ::luzcs::results::main {folder results margins} {
    set report [json::json2dict [read_text [file join $folder report.json]]]
    set values [read_values [file join $folder spec values.csv]]
    set rows [report_rows $report]
    set source "[file join $folder report.json] and spec/values.csv"

    write_lines $results [results_table $rows $values [list \
        ".. Generated by doc/results.tcl from $source." \
        ".. Remade by make datasheet after make test. Do not edit." ""]]
    write_lines $margins [margins_table $rows $values [list \
        ".. Generated by doc/results.tcl from $source." \
        ".. Remade by make datasheet after make test. Do not edit." ""]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh doc/results.tcl SIGNOFF_FOLDER RESULTS MARGINS"
        exit 1
    }
    if {[catch {::luzcs::results::main {*}$argv} message]} {
        puts stderr "results: $message"
        exit 1
    }
}
