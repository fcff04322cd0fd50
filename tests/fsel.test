# FSEL edge figures against synthetic records with known steps and recoveries

source [file join $::here .. bench fsel.tcl]

set fsel_step 20e-9

# A made-up run at one IN level: OUT at 0 until the wake-up, then at `input`
# plus `offset`. Each edge is a dict of shift (OUT's new level less its old),
# jump (the exponential's start above the new level) and tau. `islands` are
# the three islands' lowest values, each reached once at 60 us. CLOSE
# falls at 60 us, as the timer runs out, and then follows FSEL inverted.
# `options` may set stop (the record's end), pin (FSEL's level after the
# fall) and timer (0 for a timer that never runs out).
proc fsel_record {name input offset fall rise islands {options {}}} {
    set options [dict merge [dict create stop $::luzcs::fsel::stop pin 0 timer 1] $options]
    set stop [dict get $options stop]
    set pin_after_fall [dict get $options pin]
    set fall_time $::luzcs::fsel::fall
    set rise_time $::luzcs::fsel::rise
    set wake $::luzcs::fsel::wake
    set count [expr {int(round($stop / $::fsel_step))}]
    set rows {}
    for {set n 0} {$n <= $count} {incr n} {
        set time [format %.9e [expr {$n * $::fsel_step}]]
        set out [expr {$time < $wake ? 0.0 : $input + $offset}]
        set pin 1
        foreach edge [list $fall $rise] at [list $fall_time $rise_time] {
            if {$time > $at} {
                set out [expr {$out + [dict get $edge shift]
                    + [dict get $edge jump] * exp(-($time - $at) / [dict get $edge tau])}]
            }
        }
        if {$time > $fall_time && $time <= $rise_time} {
            set pin $pin_after_fall
        }
        set close [expr {$time > 60e-6 && [dict get $options timer] ? 1 - $pin : 1}]
        set row [list $time [format %.9f $out] 1.8 [expr {1.8 * $pin}] [expr {1.8 * $close}]]
        foreach low $islands {
            lappend row [expr {$n == 3000 ? $low : -0.001}]
        }
        lappend rows $row
    }
    write_record $name [list time v(out) v(vdd) v(fsel) $::luzcs::fsel::gate {*}$::luzcs::fsel::islands] $rows
}

proc fsel_table {args} {
    ::luzcs::read_table [fsel_record {*}$args]
}

# What the record's first point after an edge holds, and the band's entry
proc fsel_expected {edge} {
    set move [expr {[dict get $edge shift] + [dict get $edge jump] * exp(-$::fsel_step / [dict get $edge tau])}]
    set ratio [expr {abs([dict get $edge jump]) / $::luzcs::fsel::band}]
    set settle [expr {$ratio > 1 ? [dict get $edge tau] * log($ratio) : 0.0}]
    return [list $move $settle]
}

proc fsel_agrees {result edge} {
    lassign [fsel_expected $edge] move settle
    set close_move [expr {abs([dict get $result move] - $move) < 1e-3 * abs($move)}]
    set close_settle [expr {abs([dict get $result settle] - $settle) < 1e-3 * max($settle, 1e-6)}]
    return [list [dict get $result edge] $close_move $close_settle]
}

set fsel_down [dict create shift 0.2e-3 jump -8e-3 tau 1e-6]
set fsel_up [dict create shift -0.2e-3 jump 3e-3 tau 0.5e-6]

test fsel-1 {a fall of 8 mV down recovering in 1 us and a rise of 3 mV up in 0.5 us, each on its edge} -body {
    set results [::luzcs::fsel::edge_figures [fsel_table fsel_a.dat 1.2 3e-3 $fsel_down $fsel_up {-0.02 -0.05 -0.01}] 1.2]
    list [fsel_agrees [lindex $results 0] $fsel_down] [fsel_agrees [lindex $results 1] $fsel_up] \
        [format %.2f [expr {[dict get [lindex $results 0] move] * 1e3}]] \
        [format %.3f [expr {[dict get [lindex $results 0] settle] * 1e6}]] \
        [format %.3f [expr {[dict get [lindex $results 1] settle] * 1e6}]]
} -result {{fall 1 1} {rise 1 1} -7.64 1.386 0.203}

test fsel-2 {the same edges in the other order, so neither edge reads the other's figures} -body {
    set results [::luzcs::fsel::edge_figures [fsel_table fsel_b.dat 1.1 0.0 $fsel_up $fsel_down {-0.02 -0.05 -0.01}] 1.1]
    list [fsel_agrees [lindex $results 0] $fsel_up] [fsel_agrees [lindex $results 1] $fsel_down]
} -result {{fall 1 1} {rise 1 1}}

test fsel-3 {an edge whose OUT stays within 2 mV settles in 0, and its move still reads} -body {
    set small [dict create shift 0.3e-3 jump 1.2e-3 tau 1e-6]
    set result [lindex [::luzcs::fsel::edge_figures [fsel_table fsel_c.dat 1.3 0.0 $small $fsel_up {-0.02 -0.05 -0.01}] 1.3] 0]
    list [fsel_agrees $result $small] [dict get $result settle]
} -result {{fall 1 1} 0.0}

test fsel-4 {the worst step and settling, by magnitude, in both orders} -body {
    set a [dict create edge fall input 1.1 move -9e-3 settle 1e-6]
    set b [dict create edge rise input 1.3 move 4e-3 settle 2e-6]
    list [dict get [::luzcs::largest_by [list $a $b] move] input] \
        [dict get [::luzcs::largest_by [list $b $a] move] input] \
        [dict get [::luzcs::largest_by [list $a $b] settle] input] \
        [dict get [::luzcs::largest_by [list $b $a] settle] input]
} -result {1.1 1.1 1.3 1.3}

test fsel-5 {the lowest island, in both orders} -body {
    set first [::luzcs::fsel::island_low [fsel_table fsel_d.dat 1.2 0.0 $fsel_down $fsel_up {-0.09 -0.05 -0.01}]]
    set second [::luzcs::fsel::island_low [fsel_table fsel_e.dat 1.2 0.0 $fsel_down $fsel_up {-0.01 -0.05 -0.09}]]
    list [dict get $first island] [dict get $first low] [dict get $second island] [dict get $second low]
} -result {v(xdut.xcaps.b1) -0.09 v(xdut.bp) -0.09}

test fsel-6 {a record that ends before the run's end fails} -body {
    ::luzcs::fsel::edge_figures [fsel_table fsel_f.dat 1.2 0.0 $fsel_down $fsel_up {-0.02 -0.05 -0.01} {stop 150e-6}] 1.2
} -returnCodes error -match glob -result {the record ends at 0.00015 s, before the run's end}

test fsel-7 {a missing record, a garbled one and one without FSEL's column fail} -body {
    set missing [catch {::luzcs::read_table [file join $::scratch no_such_fsel.dat]} a]
    set garbled [catch {::luzcs::read_table [file join $::cases fsel_garbled.dat]} b]
    set table [fsel_table fsel_g.dat 1.2 0.0 $fsel_down $fsel_up {-0.02 -0.05 -0.01}]
    set short [catch {::luzcs::fsel::edge_figures [dict remove $table v(fsel)] 1.2} c]
    list $missing [string match {record * is missing} $a] $garbled [string match {*is not a number} $b] \
        $short [string match {record has no column 'v(fsel)'*} $c]
} -result {1 1 1 1 1 1}

test fsel-8 {OUT that does not follow IN before the edges fails, as when EN never rose} -body {
    ::luzcs::fsel::edge_figures [fsel_table fsel_h.dat 1.2 -1.2 $fsel_down $fsel_up {-0.02 -0.05 -0.01}] 1.2
} -returnCodes error -match glob -result {OUT sits at 0.0000 V before FSEL's fall, not near IN's 1.20 V}

test fsel-9 {FSEL that never falls fails, as when the fixture ignores the edges} -body {
    ::luzcs::fsel::edge_figures [fsel_table fsel_i.dat 1.2 0.0 $fsel_down $fsel_up {-0.02 -0.05 -0.01} {pin 1}] 1.2
} -returnCodes error -match glob -result {FSEL sits at 1.800 V at 0.00014 s, not at VSS}

test fsel-10 {a timer that never runs out leaves the switches closed, and fails} -body {
    ::luzcs::fsel::edge_figures [fsel_table fsel_k.dat 1.2 0.0 $fsel_down $fsel_up {-0.02 -0.05 -0.01} {timer 0}] 1.2
} -returnCodes error -result {CLOSE sits at 1.800 V at 0.00011 s, not at VSS}

test fsel-11 {OUT still moving at the end of an edge's span fails} -body {
    set slow [dict create shift 0.0 jump -30e-3 tau 10e-6]
    ::luzcs::fsel::edge_figures [fsel_table fsel_j.dat 1.2 0.0 $slow $fsel_up {-0.02 -0.05 -0.01}] 1.2
} -returnCodes error -match glob -result {OUT still moves by * mV at the end of FSEL's fall}

test fsel-12 {the deck sets EN's and FSEL's edges after the fixture and saves the islands} -body {
    set netlist [file join $::scratch fsel_leaves.spice]
    ::luzcs::write_file $netlist "* leaves\n.subckt luzcs_ota VDD VSS INP INN OUT\n.ends"
    set lines [split [::luzcs::fsel::deck "* header" $netlist 1.3 out.dat] \n]
    set fixture [lsearch -glob $lines {.include */bench/fixture.spice}]
    set edges [lsearch -exact $lines {.param fsel=1 fsel_edge=110e-6 fsel_back=140e-6}]
    list [expr {$fixture > 0}] [expr {$edges > $fixture}] \
        [expr {[lsearch -exact $lines {.param en_start=0 en_edge=30e-6}] > $fixture}] \
        [expr {[lsearch -exact $lines {VIN src 0 dc 1.3}] > 0}] \
        [lsearch -inline -glob $lines {wrdata *}]
} -result {1 1 1 1 {wrdata out.dat v(out) v(vdd) v(fsel) v(xdut.xcaps.close) v(xdut.xcaps.b1) v(xdut.xcaps.b2) v(xdut.bp)}}

test fsel-13 {the project's fixture drives FSEL from fsel, fsel_edge and fsel_back} -body {
    set text [::luzcs::read_file [file join $::here .. bench fixture.spice]]
    list [regexp {\{fsel_edge \+ 5n\} \{1 - fsel\}} $text] [regexp {\{fsel_back \+ 5n\} \{fsel\}} $text] \
        [regexp {BFSEL drive_fsel 0 V=v\(vdd\)\*v\(fsel_level\)} $text]
} -result {1 1 1}

test fsel-14 {EN tied high through the power-up sets no EN edge and the code asked for, and a third kind of EN fails} -body {
    set netlist [file join $::scratch fsel_leaves.spice]
    ::luzcs::write_file $netlist "* leaves\n.subckt luzcs_ota VDD VSS INP INN OUT\n.ends"
    set lines [split [::luzcs::fsel::deck "* header" $netlist 1.2 out.dat powered 0] \n]
    list [expr {[lsearch -exact $lines {.param en_start=1}] > 0}] \
        [expr {[lsearch -exact $lines {.param code=0}] > 0}] \
        [llength [lsearch -all -glob $lines {*en_edge*}]] \
        [catch {::luzcs::fsel::deck "* header" $netlist 1.2 out.dat sleeping} message] $message
} -result {1 1 0 1 {EN 'sleeping' is neither woken nor powered}}

test fsel-15 {a tone drives IN as a sine with its phase, and the record then holds IN} -body {
    set netlist [file join $::scratch fsel_leaves.spice]
    ::luzcs::write_file $netlist "* leaves\n.subckt luzcs_ota VDD VSS INP INN OUT\n.ends"
    set lines [split [::luzcs::fsel::deck "* header" $netlist 1.2 out.dat woken 32 {0.1 100e3 90}] \n]
    list [lsearch -inline -glob $lines {VIN *}] [lindex [lsearch -inline -glob $lines {wrdata *}] end] \
        [catch {::luzcs::fsel::deck "* header" $netlist 1.2 out.dat woken 32 {0.1 100e3}} message] $message
} -result {{VIN src 0 sin(1.2 0.1 100e3 0 0 90)} v(in) 1 {tone '0.1 100e3' is not a positive amplitude and frequency and a phase}}
