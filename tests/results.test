# Datasheet results and margins tables

source [file join $::here .. doc results.tcl]

proc margin_text {figures low high} {
    lassign [::luzcs::results::margin $figures $low $high] value where distance
    format "%g %s %.4f" $value $where $distance
}

test bounds-1 {limits of each kind as the report words them} -body {
    list [::luzcs::results::bounds "at least 475, at most 525"] [::luzcs::results::bounds "at most -63"] \
        [::luzcs::results::bounds "at least 14"]
} -result {{475 525} {{} -63} {14 {}}}

test bounds-2 {a limit in other words fails} -body {
    ::luzcs::results::bounds "between 475 and 525"
} -returnCodes error -match glob -result {*neither 'at least' nor 'at most'*}

test bounds-3 {a bound that is not a number fails} -body {
    ::luzcs::results::bounds "at least 475, at most 5x5"
} -returnCodes error -match glob -result {*holds '5x5', not a number}

test margin-1 {a max-only row: the highest figure, negative where it is missed} -body {
    list [margin_text {{tt -65.5} {ss_cold -70.6} {ff_hot -61.6}} "" -63] \
        [margin_text {{ff_hot -61.6} {ss_cold -70.6} {tt -65.5}} "" -63] \
        [margin_text {{tt -65.5} {ff_hot -64.0}} "" -63]
} -result {{-61.6 ff_hot -1.4000} {-61.6 ff_hot -1.4000} {-64 ff_hot 1.0000}}

test margin-2 {a min-only row: the lowest figure, in either order} -body {
    list [margin_text {{tt 58.4} {ff_hot 55.9} {ss_cold 60.3}} 45 ""] \
        [margin_text {{ss_cold 60.3} {ff_hot 55.9} {tt 58.4}} 45 ""] \
        [margin_text {{tt 40}} 45 ""]
} -result {{55.9 ff_hot 10.9000} {55.9 ff_hot 10.9000} {40 tt -5.0000}}

test margin-3 {a two-sided row takes the figure nearer either bound, in either order} -body {
    list [margin_text {{tt 480} {ff_hot 522}} 475 525] [margin_text {{ff_hot 522} {tt 480}} 475 525] \
        [margin_text {{tt 478} {ff_hot 520}} 475 525] [margin_text {{ff_hot 520} {tt 478}} 475 525] \
        [margin_text {{ss_cold 530}} 475 525]
} -result {{522 ff_hot 3.0000} {522 ff_hot 3.0000} {478 tt 3.0000} {478 tt 3.0000} {530 ss_cold -5.0000}}

test margin-4 {a figure given over codes counts at its worst code} -body {
    margin_text {{{tt code 0} 0.138} {{tt code 63} -1.75} {{ff_hot code 32} 1.6}} -2 2
} -result {-1.75 tt code 63 0.2500}

test margin-5 {a row without figures or limits, or with a figure that is not a number, fails} -body {
    list [catch {::luzcs::results::margin {} "" -63} one] $one \
        [catch {::luzcs::results::margin {{tt 1}} "" ""} two] $two \
        [catch {::luzcs::results::margin {{tt nan}} "" -63} three] $three
} -result {1 {the row has no figure} 1 {the row has no limit} 1 {figure 'nan' at tt is not a number}}

test report-1 {judged rows keep their limit and verdict, the stretch row comes from its note} -body {
    set report [json::json2dict [::luzcs::results::read_text [file join $::cases margins_report.json]]]
    ::luzcs::results::report_rows $report
} -result {{stopband_db {at most -63} fail} {psrr {at least 14} pass} {q {at least 0.693, at most 0.721} pass} {model_fast {at least -2, at most 2} pass} {offset {at least -20, at most 20} pass} {noise {at most 120} {stretch, met}}}

# The margins table of a report and values case, one row a line
proc margins_of {values} {
    set report [json::json2dict [::luzcs::results::read_text [file join $::cases margins_report.json]]]
    set lines [::luzcs::results::margins_table [::luzcs::results::report_rows $report] \
        [::luzcs::results::read_values [file join $::cases $values]] {}]
    set rows {}
    foreach line [lrange $lines 8 end] {
        if {[string match "   \\* - *" $line]} {
            lappend rows [string range $line 6 end]
        } else {
            lset rows end [concat [lindex $rows end] [list [string range $line 7 end]]]
        }
    }
    return $rows
}

test table-1 {every row with its limit, worst figure, where and margin in its unit} -body {
    join [margins_of margins_values.csv] \n
} -result [join {
    {stopband_db {at most -63 dB} -61.58 ff_hot {-1.420 dB}}
    {psrr {at least 14 dB} 52.63 ss_cold {38.63 dB}}
    {q {at least 0.693, at most 0.721} 0.695 ff_hot 0.002}
    {model_fast {at least -2, at most 2 %} -1.750 {tt code 63} {0.250 %}}
    {offset {at least -20, at most 20 mV} 11.99 {ff_hot, 3sigma of 30 samples} {8.010 mV}}
    {noise {at most 120 uVrms} 105.4 ff_hot {14.62 uVrms}}
} \n]

test table-2 {a judged row missing from values.csv fails} -body {
    margins_of margins_missing.csv
} -returnCodes error -result {row psrr has no figure in values.csv}

test table-3 {a garbled figure in values.csv fails} -body {
    margins_of margins_garbled.csv
} -returnCodes error -match glob -result {values.csv line 'psrr,ss_cold,52.6.3,dB,configured' holds no number}

test table-4 {a row with figures that the run could not measure everywhere fails} -body {
    ::luzcs::results::margins_table {{psrr {at least 14} error}} \
        [::luzcs::results::read_values [file join $::cases margins_values.csv]] {}
} -returnCodes error -result {row psrr has figures, but the run could not measure it everywhere}

test table-5 {a missing report fails} -body {
    ::luzcs::results::main [file join $::scratch no_run] [file join $::scratch results.rst] \
        [file join $::scratch margins.rst]
} -returnCodes error -match glob -result {*report.json is missing}
