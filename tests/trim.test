# Trim search against synthetic phase tables

# Phase at the tone for each code: a straight line through -90 degrees at
# code `crossing`, `slope` degrees a code.
proc table_measure {crossing slope code} {
    global measured
    lappend measured $code
    return [expr {-90.0 + $slope * ($code - $crossing)}]
}

proc record_measure {path code} {
    set table [::luzcs::read_table $path]
    return [lindex [::luzcs::column $table ph] 0]
}

test search-1 {crossing 0.3 of a step above 20 gives 20} -body {
    set measured {}
    dict get [::luzcs::trim_search {table_measure 20.3 1.5}] code
} -result 20

test search-2 {crossing 0.7 of a step above 20 gives 21} -body {
    set measured {}
    dict get [::luzcs::trim_search {table_measure 20.7 1.5}] code
} -result 21

test search-3 {crossing 0.3 and 0.7 of a step above 46, the other side of mid-code} -body {
    list [dict get [::luzcs::trim_search {table_measure 46.3 0.6}] code] \
        [dict get [::luzcs::trim_search {table_measure 46.7 0.6}] code]
} -result {46 47}

test search-4 {the search runs the simulator at most eight times} -body {
    set measured {}
    ::luzcs::trim_search {table_measure 20.3 1.5}
    expr {[llength $measured] <= 8}
} -result 1

test search-5 {a crossing just above code 0 and just below code 63 are still trims} -body {
    list [dict get [::luzcs::trim_search {table_measure 0.4 3.0}] code] \
        [dict get [::luzcs::trim_search {table_measure 62.6 0.6}] code]
} -result {0 63}

test range-1 {f0 below the tone even at code 63 is out of range} -body {
    ::luzcs::trim_search {table_measure 70 1.0}
} -returnCodes error -match glob -result {out of range*code 63*}

test range-2 {f0 above the tone even at code 0 is out of range} -body {
    ::luzcs::trim_search {table_measure -5 1.0}
} -returnCodes error -match glob -result {out of range*code 0*}

test nearer-1 {the nearer of two codes, with either one nearer} -body {
    list [::luzcs::nearer_code 20 -90.4 21 -89.1 -90] [::luzcs::nearer_code 20 -91.1 21 -89.7 -90]
} -result {20 21}

test tone-1 {a garbled tone record stops the search} -body {
    ::luzcs::trim_search [list record_measure [file join $::cases tone_garbled.dat]]
} -returnCodes error -match glob -result {*is not a number}

test tone-2 {a missing tone record stops the search} -body {
    ::luzcs::trim_search [list record_measure [file join $::cases no_such_tone.dat]]
} -returnCodes error -match glob -result {record * is missing}

test header-1 {the trim header moves temperature and supply to 27 C and 1.8 V} -body {
    set path [file join $::scratch header.spice]
    set handle [open $path w]
    puts $handle "* ss_cold\n.include models.spice\n.temp -40\n.param vdd=1.62"
    close $handle
    set text [::luzcs::trim_header $path]
    list [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param vdd=1\.8$} $text] \
        [regexp {\-40|1\.62} $text]
} -result {1 1 0}

test header-2 {a header without a temperature line fails} -body {
    set path [file join $::scratch header_bad.spice]
    set handle [open $path w]
    puts $handle "* bad\n.param vdd=1.62"
    close $handle
    ::luzcs::trim_header $path
} -returnCodes error -match glob -result {*sets no temp}

test parts-1 {a flat macro takes the fixture alone, leaves take the SPICE levels too} -body {
    set flat [file join $::scratch flat.spice]
    ::luzcs::write_file $flat "* flat\n.subckt luzcs_lpf VDD VSS IN OUT\nR1 IN OUT 1k\n.ends"
    set leaves [file join $::scratch leaves.spice]
    ::luzcs::write_file $leaves "* leaves\n.subckt luzcs_ota VDD VSS INP INN OUT\n.ends\n.subckt luzcs_lpf_stub A\n.ends"
    list [::luzcs::filter_parts $flat] [llength [::luzcs::filter_parts $leaves]]
} -result {bench/fixture.spice 3}

test parts-2 {a missing netlist stops the run} -body {
    ::luzcs::filter_parts [file join $::scratch no_such_netlist.spice]
} -returnCodes error -match glob -result {there is no netlist *}
