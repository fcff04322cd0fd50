# Ripple figures against synthetic triangles with known heights and averages

source [file join $::here .. bench ripple.tcl]

# OUT of a made-up run: a triangle in phase with the input's, peak to peak
# `height_before` and `height_after` about averages `level_before` and
# `level_after`, with the step at the signal's step time. Sampled every 5 ns.
proc ripple_record {name level_before level_after height_before height_after stop} {
    set rows {}
    for {set n 0} {$n * 5e-9 <= $stop * (1 + 1e-12)} {incr n} {
        set time [expr {$n * 5e-9}]
        if {$time <= $::luzcs::ripple::step_time} {
            set value [expr {$level_before + $height_before / 2.0 * [::luzcs::ripple::triangle $time]}]
        } else {
            set value [expr {$level_after + $height_after / 2.0 * [::luzcs::ripple::triangle $time]}]
        }
        lappend rows [list [format %.9e $time] [format %.9f $value]]
    }
    write_record $name {time out} $rows
}

proc input_record {name with_ripple stop} {
    set rows {}
    for {set n 0} {$n * 5e-9 <= $stop * (1 + 1e-12)} {incr n} {
        set time [expr {$n * 5e-9}]
        lappend rows [list [format %.9e $time] [format %.9f [::luzcs::ripple::input $time $with_ripple]]]
    }
    write_record $name {time in} $rows
}

proc millivolts {values} {
    lmap value $values {format %.3f [expr {$value * 1e3}]}
}

test signal-1 {the input's corners: trough at the start, crest a quarter period on, the step on a trough} -body {
    set points [::luzcs::ripple::corners 30e-6 1]
    set step [lsearch -exact -real -index 0 $points 15e-6]
    list [millivolts [lindex $points 0 1]] [millivolts [lindex $points 1 1]] \
        [format %.3f [expr {[lindex $points $step+1 0] * 1e9 - 15e3}]] [millivolts [lindex $points $step+1 1]] \
        [millivolts [lindex $points end 1]] [llength $points]
} -result {1050.000 1250.000 5.000 1154.000 1150.000 122}

test signal-2 {the ripple-free input holds the average and its 5 ns step alone} -body {
    lmap point [::luzcs::ripple::corners 30e-6 0] {
        list [format %.3f [expr {[lindex $point 0] * 1e6}]] [millivolts [lindex $point 1]]
    }
} -result {{0.000 1150.000} {15.000 1150.000} {15.005 1250.000} {30.000 1250.000}}

test signal-3 {the input measured by the bench's own procs: 200 mVpp about 1.15 V, then 1.25 V} -body {
    set table [::luzcs::read_table [input_record input.dat 1 30e-6]]
    millivolts [list [::luzcs::ripple::peak_to_peak $table in 14e-6 15e-6] \
        [::luzcs::ripple::mean $table in 14e-6 15e-6] [::luzcs::ripple::mean $table in 29e-6 30e-6]]
} -result {200.000 1150.000 1250.000}

test signal-4 {the source line holds every corner once, six to a line} -body {
    set text [::luzcs::ripple::source_line VIN [::luzcs::ripple::corners 30e-6 0]]
    split $text \n
} -result {{VIN src 0 pwl(} {+ 0.000000e+00 1.150000 1.500000e-05 1.150000 1.500500e-05 1.250000 3.000000e-05 1.250000} {+ )}}

test mean-1 {a ramp sampled unevenly has its midpoint value as mean, window edges between samples} -body {
    set rows {}
    for {set n 0} {$n <= 200} {incr n} {
        set time [expr {$n * 5e-9 + ($n % 3) * 1e-9}]
        lappend rows [list $time [expr {2.0 * $time / 1e-6}]]
    }
    set table [::luzcs::read_table [write_record ramp.dat {time out} $rows]]
    format %.6f [::luzcs::ripple::mean $table out 0.1234e-6 0.8766e-6]
} -result 1.000000

test figures-1 {20 and 10 mVpp left at OUT, averages 0.5 mV above and below the ripple-free run} -body {
    set with [::luzcs::read_table [ripple_record with.dat 1.2005 1.2995 0.02 0.01 30e-6]]
    set without [::luzcs::read_table [ripple_record without.dat 1.2 1.3 0 0 30e-6]]
    set result [::luzcs::ripple::figures $with $without out 15e-6 30e-6]
    list {*}[millivolts [dict values [dict filter $result key ripple_* shift_* step]]] \
        [format %.3f [dict get $result attenuation_before]] [format %.3f [dict get $result attenuation_end]]
} -result {20.000 0.500 10.000 -0.500 100.000 20.000 26.021}

test figures-2 {two rippled runs in both orders: the shifts turn over, each ripple is its own} -body {
    set first [::luzcs::read_table [ripple_record first.dat 1.2005 1.2995 0.02 0.01 30e-6]]
    set second [::luzcs::read_table [ripple_record second.dat 1.2 1.3 0.004 0.002 30e-6]]
    lmap order [list [list $first $second] [list $second $first]] {
        set result [::luzcs::ripple::figures {*}$order out 15e-6 30e-6]
        millivolts [dict values [dict filter $result key ripple_* shift_*]]
    }
} -result {{20.000 0.500 10.000 -0.500} {4.000 -0.500 2.000 0.500}}

test figures-3 {a run without ripple at OUT has no attenuation to give} -body {
    set flat [::luzcs::read_table [ripple_record flat.dat 1.2 1.3 0 0 30e-6]]
    ::luzcs::ripple::figures $flat $flat out 15e-6 30e-6
} -returnCodes error -match glob -result {ripple '0.0' V at OUT is not a positive peak to peak}

test figures-4 {a run too short for whole periods after the step fails} -body {
    set short [::luzcs::read_table [ripple_record short.dat 1.2 1.3 0.02 0.02 15.5e-6]]
    ::luzcs::ripple::figures $short $short out 15e-6 15.5e-6
} -returnCodes error -match glob -result {a run of * leaves no whole periods after the step*}

test window-1 {a record that ends before the window fails} -body {
    set short [::luzcs::read_table [ripple_record cut.dat 1.2 1.3 0.02 0.02 29.5e-6]]
    ::luzcs::ripple::peak_to_peak $short out 29e-6 30e-6
} -returnCodes error -match glob -result {the record does not cover*}

test window-2 {times that do not rise fail} -body {
    set table [::luzcs::read_table [write_record back.dat {time out} \
        [lmap n {0 1 2 3 2 5} {list [expr {$n * 1e-7}] 1.2}]]]
    ::luzcs::ripple::mean $table out 0 5e-7
} -returnCodes error -match glob -result {record times do not rise at row 4}

test window-3 {a record too coarse for the ripple fails} -body {
    set table [::luzcs::read_table [write_record coarse.dat {time out} \
        [lmap n {0 1 2 3 4 5 6 7 8 9 10} {list [expr {$n * 1e-7}] 1.2}]]]
    ::luzcs::ripple::peak_to_peak $table out 0 1e-6
} -returnCodes error -match glob -result {*fewer than 20}

test window-4 {a column the record lacks fails} -body {
    set table [::luzcs::read_table [input_record named.dat 1 2e-6]]
    ::luzcs::ripple::peak_to_peak $table out 0 1e-6
} -returnCodes error -match glob -result {record has no column 'out'*}

test record-ripple-1 {a missing record fails} -body {
    ::luzcs::read_table [file join $::scratch no_such_ripple.dat]
} -returnCodes error -match glob -result {record * is missing}

test record-ripple-2 {a garbled record fails} -body {
    set path [ripple_record garbled.dat 1.2 1.3 0.02 0.02 2e-6]
    set handle [open $path a]
    puts $handle " 2.005000000e-06  nan"
    close $handle
    ::luzcs::read_table $path
} -returnCodes error -match glob -result {*'nan' is not a number}

# A step that settles as exp(-t / 1 us) under a triangle of the ripple period,
# with IN as the average alone. Sampled every 10 ns.
proc settling_record {name stop tau} {
    set step_time [expr {$stop / 2.0}]
    set rows {}
    for {set n 0} {$n * 10e-9 <= $stop * (1 + 1e-12)} {incr n} {
        set time [expr {$n * 10e-9}]
        set level 1.15
        set input 1.15
        if {$time > $step_time} {
            set level [expr {1.25 - 0.1 * exp(-($time - $step_time) / $tau)}]
            set input 1.25
        }
        set out [expr {$level + 0.004 * [::luzcs::ripple::triangle $time] + 0.0005}]
        lappend rows [list [format %.9e $time] [format %.9f $input] [format %.9f $out]]
    }
    write_record $name {time in out} $rows
}

test settling-1 {1% settling of a 1 us exponential under the ripple, read from the period average} -body {
    # The centred one-period average of exp(-t/tau) is 2 sinh(T / 2 tau) tau / T
    # times its middle value, so the band is left at tau ln(100 * 1.01042)
    set table [::luzcs::read_table [settling_record settle.dat 40e-6 1e-6]]
    set settled [::luzcs::ripple::settling_time $table 20e-6 40e-6]
    expr {abs($settled / (1e-6 * log(100 * 1.01042)) - 1) < 0.01}
} -result 1

test settling-2 {a slower exponential settles later, in proportion} -body {
    set fast [::luzcs::ripple::settling_time [::luzcs::read_table [settling_record fast.dat 40e-6 0.5e-6]] \
        20e-6 40e-6]
    set slow [::luzcs::ripple::settling_time [::luzcs::read_table [settling_record slow.dat 40e-6 2e-6]] \
        20e-6 40e-6]
    expr {$slow > 3.8 * $fast && $slow < 4.2 * $fast}
} -result 1

test settling-3 {an output that has not settled by the end fails} -body {
    ::luzcs::ripple::settling_time [::luzcs::read_table [settling_record late.dat 10e-6 2e-6]] 5e-6 10e-6
} -returnCodes error -match glob -result {*does not settle within the run*}

test settling-4 {a record whose spacing does not divide the ripple period fails} -body {
    set rows {}
    for {set n 0} {$n < 400} {incr n} {
        lappend rows [list [expr {$n * 7e-9}] 1.2]
    }
    ::luzcs::ripple::period_average [::luzcs::read_table [write_record uneven.dat {time out} $rows]] out
} -returnCodes error -match glob -result {*does not divide the ripple period*}

test average-error-1 {OUT's mean less IN's, before the step and at the end} -body {
    set table [::luzcs::read_table [settling_record error.dat 40e-6 0.5e-6]]
    millivolts [dict values [::luzcs::ripple::average_error $table 20e-6 40e-6]]
} -result {0.500 0.500}

test mode-1 {the fast mode's input: a 4 MHz triangle, the step at 7.5 us on a trough, 15 us long} -body {
    ::luzcs::ripple::use_mode fast
    set points [::luzcs::ripple::corners $::luzcs::ripple::stop 1]
    set step [lsearch -exact -real -index 0 $points 7.5e-6]
    set result [list [format %.1f [expr {[lindex $points 1 0] * 1e9}]] [millivolts [lindex $points 1 1]] \
        [millivolts [lindex $points $step 1]] [millivolts [lindex $points $step+1 1]] \
        [format %.1f [expr {[lindex $points end 0] * 1e6}]] [llength $points]]
    ::luzcs::ripple::use_mode slow
    set result
} -result {125.0 1250.000 1050.000 1158.000 15.0 122}

test mode-2 {the fast mode's transistor deck sets FSEL at VDD after the fixture, the 500 kHz mode at VSS} -body {
    set result {}
    foreach mode {fast slow} {
        ::luzcs::ripple::use_mode $mode
        set lines [split [::luzcs::ripple::deck "* header" cells.spice \
            [::luzcs::ripple::corners $::luzcs::ripple::stop 0] out.dat] \n]
        set fixture [lsearch -regexp $lines {^\.include .*bench/fixture\.spice$}]
        set level [lsearch -regexp $lines {^\.param fsel=}]
        lappend result [lindex $lines $level] [expr {$level > $fixture}] \
            [lindex $lines [lsearch -regexp $lines {^tran }]]
    }
    set result
} -result {{.param fsel=1} 1 {tran 1e-9 15e-6 0 1e-9} {.param fsel=0} 1 {tran 2e-9 30e-6 0 2e-9}}

test mode-3 {an unknown mode fails and leaves the 500 kHz mode in place} -body {
    list [catch {::luzcs::ripple::use_mode medium} message] $message $::luzcs::ripple::period \
        $::luzcs::ripple::prefix
} -result {1 {no ripple mode 'medium', only slow and fast} 500e-9 {}}

test mode-4 {figures of a fast-mode run read over its own whole periods} -body {
    ::luzcs::ripple::use_mode fast
    set with [::luzcs::read_table [ripple_record fast_with.dat 1.2005 1.2995 0.008 0.004 15e-6]]
    set without [::luzcs::read_table [ripple_record fast_without.dat 1.2 1.3 0 0 15e-6]]
    set result [::luzcs::ripple::figures $with $without out 7.5e-6 15e-6]
    ::luzcs::ripple::use_mode slow
    millivolts [dict values [dict filter $result key ripple_* shift_* step]]
} -result {8.000 0.500 4.000 -0.500 100.000}

test mode-5 {each mode's records sample every corner of its triangle, at 1 ns model steps} -body {
    set result {}
    foreach mode {slow fast} {
        ::luzcs::ripple::use_mode $mode
        set half [expr {round($::luzcs::ripple::period / 2 * 1e9)}]
        lappend result [expr {$half % $::luzcs::ripple::long_every}] \
            [expr {$half % round($::luzcs::ripple::timestep * 1e9)}]
    }
    ::luzcs::ripple::use_mode slow
    set result
} -result {0 0 0 0}
