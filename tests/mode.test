# The mode plot's timer and tone figures against synthetic records

source [file join $::here .. bench datasheet.tcl]

# CLOSE at VDD, falling linearly from 55 to 65 us as the timer runs out, high
# again from FSEL's fall at 110 us to its rise at 140 us. `dip` adds a fall to
# VSS at 20 us, before EN rises.
proc mode_timer_table {{dip 0}} {
    set times {}
    set closes {}
    for {set n 0} {$n <= 170} {incr n} {
        set time [expr {$n * 1e-6}]
        if {$n < 55} {
            set close 1.8
        } elseif {$n <= 65} {
            set close [expr {1.8 * (65 - $n) / 10.0}]
        } elseif {$n >= 110 && $n < 140} {
            set close 1.8
        } else {
            set close 0.0
        }
        if {$dip && $n == 20} {
            set close 0.0
        }
        lappend times $time
        lappend closes $close
    }
    return [dict create time $times v(vdd) [lrepeat [llength $times] 1.8] v(xdut.xcaps.close) $closes]
}

test opening-1 {CLOSE through half the supply at 60 us is 30 us after EN, the later fall and an earlier dip aside} -body {
    list [format %.3f [expr {[::luzcs::datasheet::opening [mode_timer_table]] * 1e6}]] \
        [format %.3f [expr {[::luzcs::datasheet::opening [mode_timer_table 1]] * 1e6}]]
} -result {30.000 30.000}

test opening-2 {CLOSE low when EN rises fails, as when the switches are not held} -body {
    set table [mode_timer_table]
    dict set table v(xdut.xcaps.close) [lrepeat 171 0.0]
    ::luzcs::datasheet::opening $table
} -returnCodes error -result {CLOSE sits at 0.000 V when EN rises, not at VDD}

test opening-3 {CLOSE that never falls fails, as when the timer never runs out} -body {
    set table [mode_timer_table]
    dict set table v(xdut.xcaps.close) [lrepeat 171 1.8]
    ::luzcs::datasheet::opening $table
} -returnCodes error -result {CLOSE never falls after EN rises}

test opening-4 {a record without the supply fails} -body {
    ::luzcs::datasheet::opening [dict remove [mode_timer_table] v(vdd)]
} -returnCodes error -match glob -result {record has no column 'v(vdd)'*}

# OUT of a 100 kHz tone of 100 mV about 1.2 V, sampled every 20 ns from 100 us
# to `stop`, with each edge's disturbance, a dict of jump and tau, added as
# an exponential after 110 and 140 us. Times are rounded as in a record, so
# that the edges fall on points.
proc mode_tone_table {fall rise {stop 170e-6}} {
    set times {}
    set outs {}
    set count [expr {int(round(($stop - 100e-6) / 20e-9))}]
    for {set n 0} {$n <= $count} {incr n} {
        set time [format %.9e [expr {100e-6 + $n * 20e-9}]]
        set out [expr {1.2 + 0.1 * sin(2 * acos(-1) * 100e3 * $time)}]
        foreach edge [list $fall $rise] at {110e-6 140e-6} {
            if {$time > $at} {
                set out [expr {$out + [dict get $edge jump] * exp(-($time - $at) / [dict get $edge tau])}]
            }
        }
        lappend times $time
        lappend outs $out
    }
    return [dict create time $times v(out) $outs]
}

set mode_down [dict create jump -30e-3 tau 0.5e-6]
set mode_up [dict create jump 8e-3 tau 0.3e-6]

proc mode_departures {table} {
    lmap edge {110e-6 140e-6} {
        set result [::luzcs::datasheet::departure $table $edge 10e-6 2e-3]
        list [format %.3f [expr {[dict get $result move] * 1e3}]] [format %.3f [expr {[dict get $result settle] * 1e6}]]
    }
}

test departure-1 {each edge reads its own disturbance at its first point, and its return to 2 mV of the later path} -body {
    mode_departures [mode_tone_table $mode_down $mode_up]
} -result {{-28.824 1.354} {7.484 0.416}}

test departure-2 {the same disturbances on the other edges} -body {
    mode_departures [mode_tone_table $mode_up $mode_down]
} -result {{7.484 0.416} {-28.824 1.354}}

test departure-3 {a clean tone departs from nothing and never leaves the band} -body {
    set quiet [dict create jump 0.0 tau 1e-6]
    set result [::luzcs::datasheet::departure [mode_tone_table $quiet $quiet] 110e-6 10e-6 2e-3]
    list [format %.4f [expr {abs([dict get $result move]) * 1e3}]] [dict get $result settle]
} -result {0.0000 0.0}

test departure-4 {a record that ends before the later path fails} -body {
    ::luzcs::datasheet::departure [mode_tone_table $mode_down $mode_up 165e-6] 140e-6 10e-6 2e-3
} -returnCodes error -match glob -result {the record ends at * s, before 0.00017 s, 2 periods after the edge's period}

test departure-5 {a record without OUT fails} -body {
    ::luzcs::datasheet::departure [dict remove [mode_tone_table $mode_down $mode_up] v(out)] 110e-6 10e-6 2e-3
} -returnCodes error -match glob -result {record has no column 'v(out)'*}
