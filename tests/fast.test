# The 1 MHz mode's benches: fixture level, decks, f0 reading and the ota post at 1 MHz

source [file join $::here .. bench trim_fast.tcl]
source [file join $::here .. bench ota_post.tcl]

proc fast_fixture {name text} {
    set path [file join $::scratch $name]
    ::luzcs::write_file $path $text
    return $path
}

proc fast_lowpass_record {name f0 q start stop} {
    set rows {}
    foreach f [log_sweep $start $stop 200] {
        set x [expr {$f / $f0}]
        lappend rows [list $f [expr {-atan2($x / $q, 1 - $x * $x) * 180 / acos(-1)}]]
    }
    write_record $name {frequency ph} $rows
}

# Two single-pole OTAs, poles in rad/s, gm in S and C in F
proc fast_ota_record {name pole1 pole2 gm c1 c2} {
    set rows {}
    foreach f [log_sweep 1e4 1e9 20] {
        set w [expr {2 * acos(-1) * $f}]
        set ph1 [expr {-atan($w / $pole1) * 180 / acos(-1)}]
        set ph2 [expr {-atan($w / $pole2) * 180 / acos(-1)}]
        lappend rows [list $f $ph1 $ph2 $gm $gm $c1 $c2]
    }
    write_record $name {frequency ph1 ph2 gm1 gm2 c1 c2} $rows
}

test fixture-1 {a fixture that leaves FSEL at 0 is taken} -body {
    ::luzcs::fast::fixture_level [fast_fixture fixture_a.spice \
        "* fixture\n.param en_start=1 en_edge=1e3\n.param fsel=0\nBFSEL d 0 V=v(vdd)*fsel"]
} -result 0

test fixture-2 {a fixture that leaves FSEL at 1 is refused, since the trim would run fast} -body {
    ::luzcs::fast::fixture_level [fast_fixture fixture_b.spice "* fixture\n.param fsel=1"]
} -returnCodes error -match glob -result {*leaves fsel at '1', not 0*}

test fixture-3 {a fixture with no FSEL parameter is refused} -body {
    ::luzcs::fast::fixture_level [fast_fixture fixture_c.spice "* fixture\n.param en_start=1"]
} -returnCodes error -match glob -result {*sets fsel 0 times, not once}

test fixture-4 {a missing fixture is refused} -body {
    ::luzcs::fast::fixture_level [file join $::scratch no_such_fixture.spice]
} -returnCodes error -match glob -result {there is no fixture *}

test fixture-5 {the project's fixture leaves FSEL at 0} -body {
    ::luzcs::fast::fixture_level [file join $::here .. bench fixture.spice]
} -result 0

test deck-1 {the fast deck sets the code and FSEL after the fixture, so they override it} -body {
    set netlist [file join $::scratch fast_leaves.spice]
    ::luzcs::write_file $netlist "* leaves\n.subckt luzcs_ota VDD VSS INP INN OUT\n.ends"
    set lines [split [::luzcs::filter_deck f0_fsel1 "* header\n.temp 27" 41 "wrdata out.dat ph" $netlist 1] \n]
    set fixture [lsearch -glob $lines {.include */bench/fixture.spice}]
    set code [lsearch -exact $lines {.param code=41}]
    set fsel [lsearch -exact $lines {.param fsel=1}]
    list [expr {$fixture > 0}] [expr {$code > $fixture}] [expr {$fsel > $fixture}] \
        [expr {[lsearch -glob $lines {wrdata out.dat ph}] > 0}]
} -result {1 1 1 1}

test deck-2 {codes outside 0 to 63 and an FSEL other than 0 or 1 are refused} -body {
    set netlist [file join $::scratch fast_leaves.spice]
    ::luzcs::write_file $netlist "* leaves\n.subckt luzcs_ota VDD VSS INP INN OUT\n.ends"
    set messages {}
    foreach {code fsel} {64 1 -1 1 3.5 1 x 1 32 2} {
        catch {::luzcs::filter_deck f0 "* header" $code "wrdata out.dat ph" $netlist $fsel} message
        lappend messages $message
    }
    join $messages \n
} -result "code '64' is not a trim code from 0 to 63
code '-1' is not a trim code from 0 to 63
code '3.5' is not a trim code from 0 to 63
code 'x' is not a trim code from 0 to 63
fsel '2' is neither 0 nor 1"

test f0-1 {a 1 MHz Butterworth low-pass reads 1000 kHz} -body {
    set table [::luzcs::read_table [fast_lowpass_record fast_a.dat 1e6 0.7071 1e5 1e7]]
    format %.1f [expr {[::luzcs::passband_f0 $table] / 1e3}]
} -result 1000.0

test f0-2 {f0 below the sweep's start is refused rather than read at a later crossing} -body {
    set table [::luzcs::read_table [fast_lowpass_record fast_b.dat 50e3 0.7071 1e5 1e7]]
    ::luzcs::passband_f0 $table
} -returnCodes error -match glob -result {phase is * at the start of the record, not in the passband}

test f0-3 {f0 above the sweep's end is refused} -body {
    set table [::luzcs::read_table [fast_lowpass_record fast_c.dat 50e6 0.7071 1e5 1e7]]
    ::luzcs::passband_f0 $table
} -returnCodes error -match glob -result {phase never falls*}

test f0-4 {a garbled or missing phase record fails} -body {
    list [catch {::luzcs::passband_f0 [::luzcs::read_table [file join $::cases tone_garbled.dat]]} a] \
        [string match {*is not a number} $a] \
        [catch {::luzcs::passband_f0 [::luzcs::read_table [file join $::cases no_such_f0.dat]]} b] \
        [string match {record * is missing} $b]
} -result {1 1 1 1}

test post-1 {the ota post at 1 MHz: a single pole at 100 Mrad/s, and the bound of half the capacitance} -body {
    set folder [file join $::scratch fast_post]
    file mkdir $folder
    fast_ota_record fast_post/ota.dat 100e6 300e6 44.4e-6 10e-12 5e-12
    ::luzcs::ota_post $folder 1e6
} -result {{wp_mrad = 100} {bound_mrad = 4.44} {wp_ratio = 22.52}}

test post-2 {the ota post refuses an f0 that is not a frequency, or two of them} -body {
    set folder [file join $::scratch fast_post]
    list [catch {::luzcs::ota_post $folder 1meg} a] $a \
        [catch {::luzcs::ota_post $folder {-1e6}} b] $b \
        [catch {::luzcs::ota_post $folder {1e6 2e6}} c] $c
} -result {1 {f0 '1meg' is not a frequency in Hz} 1 {f0 '-1e6' is not a frequency in Hz} 1 {usage: ota_post.tcl ?F0_HZ?}}

test post-3 {the ota post fails on a missing or garbled record} -body {
    set folder [file join $::scratch fast_post_empty]
    file mkdir $folder
    file delete [file join $folder ota.dat]
    set missing [catch {::luzcs::ota_post $folder 1e6} a]
    file copy -force [file join $::cases ota_nan.dat] [file join $folder ota.dat]
    set garbled [catch {::luzcs::ota_post $folder 1e6} b]
    list $missing [string match {record * is missing} $a] $garbled [string match {*is not a number} $b]
} -result {1 1 1 1}
