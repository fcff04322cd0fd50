# Wake-up figures against synthetic OUT records with known settling times

source [file join $::here .. bench wake.tcl]

# OUT of a made-up run: `before` until the edge, then an exponential of time
# constant `tau` from 0 to `level`, sampled every 10 ns to 110 us
proc wake_record {name before level tau} {
    set rows {}
    set edge $::luzcs::wake::edge
    for {set n 0} {$n <= 11000} {incr n} {
        set time [expr {$n * 10e-9}]
        if {$time <= $edge} {
            set value $before
        } else {
            set value [expr {$level * (1.0 - exp(-($time - $edge) / $tau))}]
        }
        lappend rows [list [format %.9e $time] [format %.9f $value]]
    }
    write_record $name {time v(out)} $rows
}

test wake-1 {an exponential of 2 us from 0 to 1.2 V settles to 2 mV in 2 us times ln 600} -body {
    set result [::luzcs::wake::settling [::luzcs::read_table [wake_record wake_a.dat 0.0 1.2 2e-6]]]
    set expected [expr {2e-6 * log(1.2 / 2e-3)}]
    list [expr {abs([dict get $result wake] / $expected - 1) < 2e-3}] \
        [format %.4f [dict get $result level]]
} -result {1 1.2000}

test wake-2 {OUT above 10 mV before the edge is refused} -body {
    ::luzcs::wake::settling [::luzcs::read_table [wake_record wake_b.dat 0.05 1.2 2e-6]]
} -returnCodes error -match glob -result {OUT sits at 50.0 mV before EN rises*}

test wake-3 {OUT still moving at the end of the run is refused} -body {
    ::luzcs::wake::settling [::luzcs::read_table [wake_record wake_c.dat 0.0 1.2 40e-6]]
} -returnCodes error -match glob -result {OUT still moves*}

test wake-4 {a record cut before the run's end is refused} -body {
    set path [wake_record wake_d.dat 0.0 1.2 2e-6]
    set lines [split [::luzcs::read_file $path] \n]
    ::luzcs::write_file $path [join [lrange $lines 0 3500] \n]
    ::luzcs::wake::settling [::luzcs::read_table $path]
} -returnCodes error -match glob -result {the record ends at*}

test wake-5 {OUT that stays within 2 mV of VSS, as when the filter never wakes, is refused} -body {
    ::luzcs::wake::settling [::luzcs::read_table [wake_record wake_e.dat 0.0 1e-3 2e-6]]
} -returnCodes error -result {OUT never leaves the band about its final value}

test wake-6 {OUT still outside the band at the record's last point is refused} -body {
    ::luzcs::wake::band_entry {0 1 2 3} {0.0 1.0 1.1 1.3} 1.2 2e-3 0
} -returnCodes error -result {OUT never enters the band about its final value}

test wake-7 {the band's entry lies between the last point outside and the next, in either direction} -body {
    list [format %.4f [::luzcs::wake::band_entry {0 1 2 3} {0.0 1.0 1.196 1.2} 1.2 2e-3 0]] \
        [format %.4f [::luzcs::wake::band_entry {0 1 2 3} {0.0 1.3 1.205 1.2} 1.2 2e-3 0]] \
        [::luzcs::wake::band_entry {0 1 2 3} {0.0 1.2 1.2 1.2} 1.2 2e-3 1]
} -result {2.5000 2.6000 {}}

test wake-8 {the deck of each mode sets FSEL after the fixture, at VSS unless asked} -body {
    set netlist [file join $::scratch wake_leaves.spice]
    ::luzcs::write_file $netlist "* leaves\n.subckt luzcs_ota VDD VSS INP INN OUT\n.ends"
    set result {}
    foreach text [list [::luzcs::wake::deck "* header" $netlist 63 out.dat] \
            [::luzcs::wake::deck "* header" $netlist 0 out.dat 1]] {
        set lines [split $text \n]
        set fixture [lsearch -glob $lines {.include */bench/fixture.spice}]
        set fsel [lsearch -regexp $lines {^\.param fsel=[01]$}]
        lappend result [expr {$fsel > $fixture && $fixture > 0}] [lindex $lines $fsel] \
            [lsearch -inline -glob $lines {.param code=*}]
    }
    set result
} -result {1 {.param fsel=0} {.param code=63} 1 {.param fsel=1} {.param code=0}}

test wake-9 {an FSEL level other than 0 or 1 is refused} -body {
    ::luzcs::wake::deck "* header" [file join $::scratch wake_leaves.spice] 0 out.dat 2
} -returnCodes error -result {fsel '2' is neither 0 nor 1}

test wake-10 {the longer of two unequal wake-ups, in both orders} -body {
    set a [dict create code 0 wake 16.4e-6]
    set b [dict create code 63 wake 8.3e-6]
    list [dict get [::luzcs::largest_by [list $a $b] wake] code] [dict get [::luzcs::largest_by [list $b $a] wake] code]
} -result {0 0}

test wake-11 {a missing or garbled record fails} -body {
    list [catch {::luzcs::read_table [file join $::scratch no_such_wake.dat]} a] \
        [string match {record * is missing} $a] \
        [catch {::luzcs::read_table [file join $::cases fsel_garbled.dat]} b] \
        [string match {*is not a number} $b]
} -result {1 1 1 1}
