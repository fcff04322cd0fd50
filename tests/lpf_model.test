# The SystemVerilog model against known answers

source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

# A parameter file with one tail current at every code and flat OTA rows,
# written to the scratch folder. `blocks` is a list of {temperature c1 c2 gm wp
# c1_fast c2_fast input input_fast}, where the fast mode's capacitors default to
# half of C1 and C2 and the input poles to none. `tails` gives tail_node1,
# tail_node2, tail_return1, tail_return2 and each OTA's gs (gs1, gs2), zero by
# default. Rows given as {current gm wp go} serve both OTAs.
proc model_params {name blocks {tail 10e-6} {rows {}} {tails {}}} {
    set tails [dict merge {tail_node1 0 tail_node2 0 tail_return1 0 tail_return2 0 gs1 0 gs2 0} $tails]
    set path [file join $::scratch $name]
    set handle [open $path w]
    foreach block $blocks {
        lassign $block temperature c1 c2 gm wp c1_fast c2_fast input input_fast
        if {$c1_fast eq ""} {
            set c1_fast [expr {$c1 / 2.0}]
            set c2_fast [expr {$c2 / 2.0}]
        }
        if {$input eq ""} {
            set input 0
            set input_fast 0
        }
        puts $handle "temperature $temperature"
        puts $handle "c1 $c1\nc2 $c2\nnode1 0\nnode2 0\nbuffer 0\ncouple1 0\ncouple2 0\ninput $input"
        puts $handle "c1_fast $c1_fast\nc2_fast $c2_fast\ninput_fast $input_fast"
        foreach key {tail_node1 tail_node2 tail_return1 tail_return2} {
            puts $handle "$key [dict get $tails $key]"
        }
        for {set code 0} {$code < 64} {incr code} {
            puts $handle "tail $code $tail $tail"
        }
        if {$rows eq ""} {
            set ota [list [list 5e-6 $gm $wp 0] [list 20e-6 $gm $wp 0]]
        } else {
            set ota $rows
        }
        foreach side {ota1 ota2} gs [list [dict get $tails gs1] [dict get $tails gs2]] {
            foreach row $ota {
                puts $handle "$side [join $row { }] $gs"
            }
        }
    }
    close $handle
    return $path
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

test model-ideal {ideal elements give 500 kHz and Q 0.707, by phasor and by tone} -body {
    set params [model_params ideal.params {{27 20e-12 10e-12 44.43e-6 0}}]
    set figures [::luzcs::model::f0 $::scratch $params 32 27]
    list [within [dict get $figures phasor_hz] 500e3 0.002] \
        [within [dict get $figures tone_hz] 500e3 0.002] \
        [within [dict get $figures q] 0.7071 0.005] \
        [within [dict get $figures tone_hz] [dict get $figures phasor_hz] 1e-4]
} -result {1 1 1 1}

test model-capacitors-in-order {C1 and C2 exchanged keep f0 and double Q} -body {
    set params [model_params swapped.params {{27 10e-12 20e-12 44.43e-6 0}}]
    set figures [::luzcs::model::q_split $::scratch $params 32 27]
    within [dict get $figures q_all] 1.4142 0.005
} -result 1

test model-law {gm follows the measured power law between rows, not the square root} -body {
    # gm goes as tail^0.8 between 5 and 20 uA, so 10 uA gives 30 uS * 2^0.8
    set params [model_params law.params {{27 20e-12 10e-12 0 0}} 10e-6 \
        {{5e-6 30e-6 0 0} {20e-6 90.94e-6 0 0}}]
    set figures [::luzcs::model::f0 $::scratch $params 32 27]
    set gm [expr {30e-6 * pow(2.0, 0.8)}]
    within [dict get $figures phasor_hz] [expr {$gm / (2 * acos(-1) * sqrt(200e-24))}] 1e-3
} -result 1

test model-temperature {figures are interpolated linearly between temperature blocks} -body {
    set params [model_params temperature.params \
        {{0 20e-12 10e-12 40e-6 0} {100 20e-12 10e-12 60e-6 0}}]
    set figures [::luzcs::model::f0 $::scratch $params 32 25]
    within [dict get $figures phasor_hz] [expr {45e-6 / (2 * acos(-1) * sqrt(200e-24))}] 1e-3
} -result 1

test model-settles {the reference example settles with wp at 30 Mrad/s, above its 25 Mrad/s bound} -body {
    set params [model_params stable.params {{27 60e-12 60e-12 1e-3 30e6}}]
    set errors [::luzcs::model::settle $::scratch $params 32 27 20e-6]
    expr {[dict get $errors late_error_v] < 0.01 * [dict get $errors early_error_v]}
} -result 1

test model-grows {the reference example grows without bound with wp at 20 Mrad/s} -body {
    set params [model_params unstable.params {{27 60e-12 60e-12 1e-3 20e6}}]
    set errors [::luzcs::model::settle $::scratch $params 32 27 20e-6]
    expr {[dict get $errors late_error_v] > 100 * [dict get $errors early_error_v]}
} -result 1

test model-missing {a missing parameter file fails} -body {
    ::luzcs::model::f0 $::scratch [file join $::scratch absent.params] 32 27
} -returnCodes error -match glob -result {*absent.params is missing*}

test model-removed {a parameter file gone before the run fails inside the model} -body {
    set params [model_params removed.params {{27 20e-12 10e-12 44.43e-6 0}}]
    set image [::luzcs::model::compile $::scratch $params 27 removed]
    file delete $params
    ::luzcs::model::run $image +mode=f0 +code=32
} -returnCodes error -match glob -result {*cannot open the parameter file*}

test model-garbled {a capacitance with a unit suffix fails with its line} -body {
    ::luzcs::model::f0 $::scratch [file join $::cases model_garbled.params] 32 27
} -returnCodes error -match glob -result {*line 3: c1 needs one number*}

test model-short {a block without every code's tail current fails} -body {
    set params [model_params short.params {{27 20e-12 10e-12 44.43e-6 0}}]
    set text [::luzcs::read_file $params]
    ::luzcs::write_file $params [regsub {tail 63 [^\n]*\n} $text {}]
    ::luzcs::model::f0 $::scratch $params 32 27
} -returnCodes error -match glob -result {*no tail line for code 63*}

test model-outside {a tail current outside the OTA rows fails} -body {
    set params [model_params outside.params {{27 20e-12 10e-12 44.43e-6 0}} 30e-6]
    ::luzcs::model::f0 $::scratch $params 32 27
} -returnCodes error -match glob -result {*outside its measured rows*}

test model-code {a code out of range fails before the model runs} -body {
    set params [model_params code.params {{27 20e-12 10e-12 44.43e-6 0}}]
    ::luzcs::model::f0 $::scratch $params 64 27
} -returnCodes error -result {code '64' out of range 0 to 63}

test model-feedthrough {OTA1's gate coupling sets a stopband floor of couple1 / (C2 + couple1), in phase} -body {
    set params [model_params couple.params {{27 20e-12 10e-12 44.43e-6 0}}]
    ::luzcs::write_file $params [string map {"couple1 0\n" "couple1 0.1e-12\n"} [::luzcs::read_file $params]]
    set rows [::luzcs::model::response $::scratch $params 32 27 0.9e9 1e9]
    lassign [lindex $rows end] frequency magnitude phase
    list [expr {abs($magnitude - 20 * log10(0.1 / 10.1)) < 0.2}] [expr {abs($phase) < 5}]
} -result {1 1}

test model-bridge {OTA2's gate coupling from V1 to VO lowers f0 as added capacitance would} -body {
    set params [model_params bridge.params {{27 20e-12 10e-12 44.43e-6 0}}]
    set plain [dict get [::luzcs::model::phasor $::scratch $params 32 27] phasor_hz]
    ::luzcs::write_file $params [string map {"couple2 0\n" "couple2 1e-12\n"} [::luzcs::read_file $params]]
    set bridged [dict get [::luzcs::model::phasor $::scratch $params 32 27] phasor_hz]
    expr {$bridged < 0.99 * $plain}
} -result 1

test model-power-down {OUT is 0 V while EN is low, with a tone at IN} -body {
    set params [model_params down.params {{27 20e-12 10e-12 44.43e-6 0}}]
    set figures [::luzcs::model::wake $::scratch $params 32 27 20e-6]
    expr {[dict get $figures low_v] == 0.0}
} -result 1

# Unit step response of the ideal biquad, and the last time it lies more than
# `band` of `size` away from its end
proc step_settling {w0 q size band stop} {
    set zeta [expr {1.0 / (2.0 * $q)}]
    set wd [expr {$w0 * sqrt(1.0 - $zeta * $zeta)}]
    set ratio [expr {$zeta / sqrt(1.0 - $zeta * $zeta)}]
    set last 0.0
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 0.1e-9}]} {
        set error [expr {exp(-$zeta * $w0 * $t) * (cos($wd * $t) + $ratio * sin($wd * $t))}]
        if {abs($size * $error) > $band} {
            set last $t
        }
    }
    return $last
}

test model-wake {after EN rises the ideal biquad settles as from a 1.2 V step from 0 V} -body {
    set params [model_params wake.params {{27 20e-12 10e-12 44.43e-6 0}}]
    set figures [::luzcs::model::wake $::scratch $params 32 27 20e-6]
    set w0 [expr {44.43e-6 / sqrt(20e-12 * 10e-12)}]
    set expected [step_settling $w0 [expr {sqrt(0.5)}] 1.2 2e-3 20e-6]
    list [expr {$expected > 1e-6}] [within [dict get $figures wake_s] $expected 0.005]
} -result {1 1}

test model-fast {half of C1 and C2 with FSEL high give 1 MHz and Q 0.707, by phasor and by tone} -body {
    set params [model_params fast.params {{27 20e-12 10e-12 44.43e-6 0}}]
    set figures [::luzcs::model::f0 $::scratch $params 32 27 1]
    list [within [dict get $figures phasor_hz] 1e6 0.002] \
        [within [dict get $figures tone_hz] 1e6 0.002] \
        [within [dict get $figures q] 0.7071 0.005]
} -result {1 1 1}

test model-fast-own {each mode takes its own capacitors from the same file} -body {
    set params [model_params own.params {{27 20e-12 10e-12 44.43e-6 0 5e-12 10e-12}}]
    set slow [::luzcs::model::phasor $::scratch $params 32 27 0]
    set fast [::luzcs::model::phasor $::scratch $params 32 27 1]
    list [within [dict get $slow phasor_hz] 500e3 0.002] [within [dict get $slow q] 0.7071 0.005] \
        [within [dict get $fast phasor_hz] 1e6 0.002] [within [dict get $fast q] 1.4142 0.005]
} -result {1 1 1 1}

test model-fast-missing {a block without the fast mode's C2 fails} -body {
    set params [model_params unfast.params {{27 20e-12 10e-12 44.43e-6 0}}]
    ::luzcs::write_file $params [regsub {c2_fast [^\n]*\n} [::luzcs::read_file $params] {}]
    ::luzcs::model::phasor $::scratch $params 32 27 1
} -returnCodes error -match glob -result {*block at 27 C lacks c2_fast*}

test model-fast-zero {a fast-mode capacitor of zero fails when the fast mode is set} -body {
    set params [model_params zero.params {{27 20e-12 10e-12 44.43e-6 0 0 5e-12}}]
    list [catch {::luzcs::model::phasor $::scratch $params 32 27 0}] \
        [catch {::luzcs::model::phasor $::scratch $params 32 27 1} message] $message
} -match glob -result {0 1 {*C1 or C2 is zero with FSEL high*}}

test model-fsel {FSEL other than 0 or 1 fails, in Tcl and in the testbench} -body {
    set params [model_params fsel.params {{27 20e-12 10e-12 44.43e-6 0}}]
    set image [::luzcs::model::compile $::scratch $params 27 fsel]
    list [catch {::luzcs::model::phasor $::scratch $params 32 27 2} message] $message \
        [catch {::luzcs::model::run $image +mode=phasor +code=32 +fsel=2} message] $message
} -match glob -result {1 {FSEL '2' is not 0 or 1} 1 {*FSEL 2 is not 0 or 1*}}

test model-switch {turning FSEL over keeps OUT where it was, in both directions} -body {
    set params [model_params switch.params {{27 20e-12 10e-12 44.43e-6 0}}]
    lmap fsel {0 1} {
        set figures [::luzcs::model::switch $::scratch $params 32 27 20e-6 $fsel]
        list [within [dict get $figures settled_v] 10e-3 1e-4] [expr {[dict get $figures move_v] < 1e-6}]
    }
} -result {{1 1} {1 1}}

# Phase in degrees of the ideal biquad of C1, C2 and gm at f Hz behind an input pole of wi rad/s
proc biquad_phase {c1 c2 gm wi f} {
    set w [expr {2 * acos(-1) * $f}]
    set w0 [expr {$gm / sqrt($c1 * $c2)}]
    set lag [expr {atan2($w * $gm / $c2, $w0 * $w0 - $w * $w) + atan($w / $wi)}]
    return [expr {-$lag * 180 / acos(-1)}]
}

test model-input-fast {each mode lags by its own input pole, 6 MHz with FSEL low and 22 MHz high} -body {
    set slow [expr {2 * acos(-1) * 6e6}]
    set fast [expr {2 * acos(-1) * 22e6}]
    set params [model_params poles.params [list [list 27 20e-12 10e-12 44.43e-6 0 10e-12 5e-12 $slow $fast]]]
    lmap fsel {0 1} f0 {500e3 1e6} c1 {20e-12 10e-12} c2 {10e-12 5e-12} wi [list $slow $fast] {
        set row [lindex [::luzcs::model::response $::scratch $params 32 27 $f0 [expr {1.001 * $f0}] $fsel] 0]
        lassign $row frequency magnitude phase
        expr {abs($phase - [biquad_phase $c1 $c2 44.43e-6 $wi $frequency]) < 0.01}
    }
} -result {1 1}

test model-input-fast-lag {the fast mode's pole lags 2.6 degrees at 1 MHz where the slow mode's would lag 9.5} -body {
    set slow [expr {2 * acos(-1) * 6e6}]
    set fast [expr {2 * acos(-1) * 22e6}]
    set own [model_params own_pole.params [list [list 27 20e-12 10e-12 44.43e-6 0 10e-12 5e-12 $slow $fast]]]
    set same [model_params same_pole.params [list [list 27 20e-12 10e-12 44.43e-6 0 10e-12 5e-12 $slow $slow]]]
    lmap params [list $own $same] {
        set row [lindex [::luzcs::model::response $::scratch $params 32 27 1e6 1.001e6 1] 0]
        format %.1f [expr {[biquad_phase 10e-12 5e-12 44.43e-6 1e30 [lindex $row 0]] - [lindex $row 2]}]
    }
} -result {2.6 9.5}

test model-input-fast-missing {a block without the fast mode's input pole fails} -body {
    set params [model_params nopole.params {{27 20e-12 10e-12 44.43e-6 0}}]
    ::luzcs::write_file $params [regsub {input_fast [^\n]*\n} [::luzcs::read_file $params] {}]
    ::luzcs::model::phasor $::scratch $params 32 27 0
} -returnCodes error -match glob -result {*block at 27 C lacks input_fast*}

test model-input-fast-garbled {a fast-mode pole with a unit suffix, or negative, fails with its line} -body {
    set params [model_params negative.params {{27 20e-12 10e-12 44.43e-6 0}}]
    ::luzcs::write_file $params [string map {"input_fast 0\n" "input_fast -1.38e8\n"} [::luzcs::read_file $params]]
    list [catch {::luzcs::model::phasor $::scratch [file join $::cases model_pole_garbled.params] 32 27 1} message] \
        $message [catch {::luzcs::model::phasor $::scratch $params 32 27 1} message] $message
} -match glob -result {1 {*line 11: input_fast needs one number*} 1 {*line 12: input_fast needs one number, not negative*}}

test model-switch-pole {turning FSEL over onto an input pole that the other mode lacks keeps OUT where it was} -body {
    set params [model_params switch_pole.params [list [list 27 20e-12 10e-12 44.43e-6 0 10e-12 5e-12 0 1.38e8]]]
    lmap fsel {0 1} {
        set figures [::luzcs::model::switch $::scratch $params 32 27 20e-6 $fsel]
        list [within [dict get $figures settled_v] 10e-3 1e-4] [expr {[dict get $figures move_v] < 1e-6}]
    }
} -result {{1 1} {1 1}}

# Gain in dB and phase in degrees of the ideal biquad of C1, C2 and gm whose
# OTAs' tails follow the mean of their inputs through gs, with tail_node to
# ground and tail_return to their outputs. Each tail is
# vt = (gs mean + s tail_return v_out) / (gs + s (tail_node + tail_return)).
proc tail_response {c1 c2 gm tails f} {
    set s [list 0 [expr {2 * acos(-1) * $f}]]
    foreach ota {1 2} {
        set return [list [dict get $tails tail_return$ota] 0]
        set gs [list [dict get $tails gs$ota] 0]
        set admittance [complex_plus $gs [complex_times $s [complex_plus [list [dict get $tails tail_node$ota] 0] $return]]]
        set sr$ota [complex_times $s $return]
        set half$ota [complex_times [set sr$ota] [complex_over [complex_times {0.5 0} $gs] $admittance]]
        set back$ota [complex_times [set sr$ota] [complex_over [set sr$ota] $admittance]]
    }

    # [a11 a12; a21 a22] [v1; vo] = [b1; 0] with IN at 1
    set a11 [complex_plus [complex_times $s [list $c1 0]] [complex_plus $sr1 [complex_times {-1 0} $back1]]]
    set a12 [complex_plus [list $gm 0] [complex_times {-1 0} $half1]]
    set b1 [complex_plus [list $gm 0] $half1]
    set a21 [complex_plus [list [expr {-$gm}] 0] [complex_times {-1 0} $half2]]
    set a22 [complex_plus [complex_times $s [list $c2 0]] [complex_plus [list $gm 0] $sr2]]
    set a22 [complex_plus $a22 [complex_times {-1 0} [complex_plus $half2 $back2]]]
    set determinant [complex_plus [complex_times $a11 $a22] [complex_times {-1 0} [complex_times $a12 $a21]]]
    lassign [complex_over [complex_times {-1 0} [complex_times $a21 $b1]] $determinant] real imaginary
    list [expr {10 * log10($real ** 2 + $imaginary ** 2)}] [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
}

set unequal_tails {tail_node1 1.4e-12 tail_return1 1.3e-12 gs1 90e-6 tail_node2 2.0e-12 tail_return2 0.7e-12 gs2 60e-6}

test model-tail {each tail's return loads its OTA's output towards the mean of that OTA's inputs} -body {
    set params [model_params tails.params {{27 20e-12 10e-12 44.43e-6 0}} 10e-6 {} $unequal_tails]
    set swapped [dict create]
    foreach {key value} $unequal_tails {
        dict set swapped [string map {1 2 2 1} $key] $value
    }
    lmap f {200e3 500e3 1e6} {
        lassign [lindex [::luzcs::model::response $::scratch $params 32 27 $f [expr {1.001 * $f}]] 0] frequency gain phase
        lassign [tail_response 20e-12 10e-12 44.43e-6 $unequal_tails $frequency] expected_gain expected_phase
        lassign [tail_response 20e-12 10e-12 44.43e-6 $swapped $frequency] swapped_gain swapped_phase
        list [expr {abs($gain - $expected_gain) < 1e-4}] [expr {abs($phase - $expected_phase) < 1e-3}] \
            [expr {abs($swapped_phase - $expected_phase) > 2e-3}]
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test model-tail-q {the returns lower Q from the ideal biquad's 0.707, and the split reports them} -body {
    set params [model_params tails_q.params {{27 20e-12 10e-12 44.43e-6 0}} 10e-6 {} $unequal_tails]
    set split [::luzcs::model::q_split $::scratch $params 32 27]
    list [within [dict get $split q_ideal] 0.7071 0.005] [expr {[dict get $split q_tail] < 0.69}] \
        [within [dict get $split q_all] [dict get $split q_tail] 1e-6]
} -result {1 1 1}

test model-tail-switch {turning FSEL over with the tails charged keeps OUT where it was} -body {
    set params [model_params tails_switch.params {{27 20e-12 10e-12 44.43e-6 0}} 10e-6 {} $unequal_tails]
    lmap fsel {0 1} {
        set figures [::luzcs::model::switch $::scratch $params 32 27 20e-6 $fsel]
        list [within [dict get $figures settled_v] 10e-3 1e-4] [expr {[dict get $figures move_v] < 1e-6}]
    }
} -result {{1 1} {1 1}}

test model-tail-missing {a block without the return of OTA2's tail fails} -body {
    set params [model_params tails_missing.params {{27 20e-12 10e-12 44.43e-6 0}} 10e-6 {} $unequal_tails]
    ::luzcs::write_file $params [regsub {tail_return2 [^\n]*\n} [::luzcs::read_file $params] {}]
    ::luzcs::model::phasor $::scratch $params 32 27
} -returnCodes error -match glob -result {*block at 27 C lacks tail_return2*}

test model-tail-garbled {a tail capacitance with a unit suffix, a row without gs, or a negative gs fails with its line} -body {
    set params [model_params tails_rows.params {{27 20e-12 10e-12 44.43e-6 0}} 10e-6 {} $unequal_tails]
    set text [::luzcs::read_file $params]
    ::luzcs::write_file $params [string map {"ota2 20e-6 44.43e-6 0 0 60e-6" "ota2 20e-6 44.43e-6 0 0"} $text]
    set negative [file join $::scratch tails_negative.params]
    ::luzcs::write_file $negative [string map {"ota1 5e-6 44.43e-6 0 0 90e-6" "ota1 5e-6 44.43e-6 0 0 -90e-6"} $text]
    list [catch {::luzcs::model::phasor $::scratch [file join $::cases model_tail_garbled.params] 32 27} message] \
        $message [catch {::luzcs::model::phasor $::scratch $params 32 27} message] $message \
        [catch {::luzcs::model::phasor $::scratch $negative 32 27} message] $message
} -match glob -result {1 {*line 14: tail_return1 needs one number*} 1 {*line 84: ota2 needs tail, gm, wp, go and gs*} 1 {*line 81: ota1 needs positive tail and gm, and wp, go and gs not negative*}}
