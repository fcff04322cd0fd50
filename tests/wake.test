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
