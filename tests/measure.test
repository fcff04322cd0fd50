# Measurement procedures against records with known answers

# Second-order low-pass, phase in degrees
proc lowpass_phase {frequency f0 q} {
    set x [expr {$frequency / $f0}]
    return [expr {-atan2($x / $q, 1 - $x * $x) * 180 / acos(-1)}]
}

# OTA records: poles and zeros in rad/s, C in farads
proc ota_record {name pole1 zero1 pole2 zero2 gm1 gm2 c1 c2} {
    set degrees [expr {180 / acos(-1)}]
    set rows {}
    foreach f [log_sweep 1e4 1e9 20] {
        set w [expr {2 * acos(-1) * $f}]
        set row [list $f]
        foreach pole [list $pole1 $pole2] zero [list $zero1 $zero2] {
            set phase [expr {-atan($w / $pole) * $degrees}]
            if {$zero ne ""} {
                set phase [expr {$phase + atan($w / $zero) * $degrees}]
            }
            lappend row $phase
        }
        lappend rows [concat $row [list $gm1 $gm2 $c1 $c2]]
    }
    write_record $name {frequency ph1 ph2 gm1 gm2 c1 c2} $rows
}

test bound-1 {Routh-Hurwitz bound for C1 = C2 = 60 pF, gm1 = gm2 = 1 mS is 25 Mrad/s} -body {
    format %.6f [expr {[::luzcs::rh_bound 1e-3 1e-3 60e-12 60e-12] / 1e6}]
} -result 25.000000

test bound-2 {bound weighs gm1/C1 and gm2/C2 unequally} -body {
    set forward [::luzcs::rh_bound 2e-3 1e-3 60e-12 60e-12]
    set swapped [::luzcs::rh_bound 1e-3 2e-3 60e-12 60e-12]
    format "%.4f %.4f" [expr {$forward / 1e6}] [expr {$swapped / 1e6}]
} -result {58.3333 16.6667}

test bound-3 {bound refuses a missing gm} -body {
    ::luzcs::rh_bound {} 1e-3 60e-12 60e-12
} -returnCodes error -match glob -result {bound needs positive*}

test wp-1 {a single pole at 100 Mrad/s gives 100 Mrad/s} -body {
    set w0 [expr {2 * acos(-1) * 500e3}]
    set phase [expr {-atan($w0 / 100e6) * 180 / acos(-1)}]
    format %.3f [expr {[::luzcs::wp_from_phase $w0 $phase] / 1e6}]
} -result 100.000

test wp-2 {a lead is refused, so a sign slip can't pass as a far pole} -body {
    ::luzcs::wp_from_phase 3.1e6 0.9
} -returnCodes error -match glob -result {excess phase*}

test ota-1 {single poles at 100 and 300 Mrad/s: the smaller wins, in both orders} -body {
    set first [::luzcs::ota_figures [::luzcs::read_table \
        [ota_record pole_a.dat 100e6 {} 300e6 {} 1e-3 1e-3 60e-12 60e-12]] 500e3]
    set second [::luzcs::ota_figures [::luzcs::read_table \
        [ota_record pole_b.dat 300e6 {} 100e6 {} 1e-3 1e-3 60e-12 60e-12]] 500e3]
    list [format %.2f [expr {[dict get $first wp] / 1e6}]] \
        [format %.2f [expr {[dict get $second wp] / 1e6}]] \
        [format %.3f [dict get $first ratio]]
} -result {100.00 100.00 4.000}

test ota-2 {a mirror doublet with wm = 100 Mrad/s reads about 200 Mrad/s} -body {
    set figures [::luzcs::ota_figures [::luzcs::read_table \
        [ota_record doublet.dat 100e6 200e6 1e12 {} 46e-6 46e-6 20e-12 10e-12]] 500e3]
    set wp [expr {[dict get $figures wp] / 1e6}]
    expr {abs($wp - 200) < 2}
} -result 1

test ota-3 {bound of the LUZCS values: gm/(2 C2)} -body {
    set figures [::luzcs::ota_figures [::luzcs::read_table \
        [ota_record luzcs.dat 100e6 {} 100e6 {} 44.4e-6 44.4e-6 20e-12 10e-12]] 500e3]
    format %.3f [expr {[dict get $figures bound] / 1e6}]
} -result 2.220

test record-1 {a missing record fails} -body {
    ::luzcs::read_table [file join $::cases no_such_record.dat]
} -returnCodes error -match glob -result {record * is missing}

test record-2 {a nan in the record fails} -body {
    ::luzcs::ota_figures [::luzcs::read_table [file join $::cases ota_nan.dat]] 500e3
} -returnCodes error -match glob -result {*is not a number}

test record-3 {a cut-off row fails} -body {
    ::luzcs::read_table [file join $::cases ota_truncated.dat]
} -returnCodes error -match glob -result {*4 fields for 7 columns}

test record-4 {a record without its header line fails} -body {
    ::luzcs::read_table [file join $::cases tone_headless.dat]
} -returnCodes error -match glob -result {*no data rows}

test record-5 {a record without a needed column fails} -body {
    set table [::luzcs::read_table [ota_record pole_c.dat 100e6 {} 300e6 {} 1e-3 1e-3 60e-12 60e-12]]
    ::luzcs::column $table ph3
} -returnCodes error -match glob -result {record has no column 'ph3'*}

test crossing-1 {a 500 kHz Butterworth low-pass crosses -90 degrees at 500 kHz} -body {
    set rows {}
    foreach f [log_sweep 1e5 2e6 200] {
        lappend rows [list $f [lowpass_phase $f 500e3 0.7071]]
    }
    set table [::luzcs::read_table [write_record butterworth.dat {frequency ph} $rows]]
    format %.1f [expr {[::luzcs::crossing_frequency $table ph -90] / 1e3}]
} -result 500.0

test crossing-2 {a record that never reaches -90 degrees fails} -body {
    set rows {}
    foreach f [log_sweep 1e5 2e6 200] {
        lappend rows [list $f [lowpass_phase $f 5e6 0.7071]]
    }
    ::luzcs::crossing_frequency [::luzcs::read_table [write_record high.dat {frequency ph} $rows]] ph -90
} -returnCodes error -match glob -result {phase never falls*}

test value-1 {interpolation outside the record fails} -body {
    set table [::luzcs::read_table [write_record short.dat {frequency ph} {{1e5 -10} {2e5 -20}}]]
    ::luzcs::value_at $table ph 500e3
} -returnCodes error -match glob -result {*outside the record}

test smallest-1 {the smaller of two unequal values, in both orders} -body {
    list [::luzcs::smallest {3.5 1.25}] [::luzcs::smallest {1.25 3.5}]
} -result {1.25 1.25}

test ota-4 {an inverted output current fails} -body {
    set path [ota_record inverted.dat 100e6 {} 100e6 {} 1e-3 1e-3 60e-12 60e-12]
    set table [::luzcs::read_table $path]
    dict set table ph2 [lmap phase [dict get $table ph2] {expr {$phase + 180}}]
    ::luzcs::ota_figures $table 500e3
} -returnCodes error -match glob -result {OTA2 phase is*}
