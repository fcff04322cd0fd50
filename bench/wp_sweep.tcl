# LUZCS wp sweep: the OTA pole lowered by an RC at both OTAs' inputs, and the Q it costs

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval ::luzcs::wp_sweep {
    variable steps_pf {0 0.1 0.3 0.6 1 1.5 2 2.5 3 3.5 4 4.5 5 6 8}
    variable resistance 100e3
}

# The netlist with an RC low-pass in front of both inputs of luzcs_ota, so that
# both OTAs carry it. A capacitor on the mirror node can't do this: that pole
# carries only the mirror half of the signal, and its pole-zero pair an octave
# apart never gives more than 19.5 degrees of excess phase, which holds wp above
# four times the bound. The RC pole lies in the whole differential path, as the
# one-pole OTA of the bound assumes.
proc ::luzcs::wp_sweep::loaded_copy {text farads} {
    variable resistance
    if {![string is double -strict $farads] || $farads < 0} {
        error "added capacitance '$farads' is not a value in farads"
    }
    set out {}
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [string equal -nocase [lindex $words 1] luzcs_ota]} {
            set ports [lrange $words 2 end]
            foreach pin {INP INN VSS} {
                if {[lsearch -exact -nocase $ports $pin] < 0} {
                    error "luzcs_ota has no port $pin"
                }
            }
            set ports [lmap port $ports {
                expr {[string toupper $port] in {INP INN} ? "${port}_PIN" : $port}
            }]
            lappend out ".subckt luzcs_ota [join $ports { }]"
            if {$farads > 0} {
                foreach pin {INP INN} {
                    lappend out "Rwp_$pin ${pin}_PIN $pin $resistance"
                    lappend out "Cwp_$pin $pin VSS $farads"
                }
            } else {
                foreach pin {INP INN} {
                    lappend out "Vwp_$pin ${pin}_PIN $pin 0"
                }
            }
            incr found
            continue
        }
        lappend out $line
    }
    if {$found != 1} {
        error "the netlist defines luzcs_ota $found times"
    }
    return [join $out \n]
}

# Why the sweep ends after the current step, or empty while it goes on: wp
# has reached the bound, or has risen, since a doublet's excess phase can't
# grow past a limit however low its pole sits
proc ::luzcs::wp_sweep::finished {previous current} {
    if {[dict get $current ratio] <= 1} {
        return "wp reached the bound"
    }
    if {$previous ne "" && [dict get $current wp] >= [dict get $previous wp]} {
        return "wp rose again, its least [format %.2f [dict get $previous ratio]] times the bound"
    }
    return ""
}

proc ::luzcs::wp_sweep::main {} {
    variable steps_pf
    variable resistance
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    set text [::luzcs::read_file $::env(SIGNOFF_NETLIST)]

    set names {added_pf wp_mrad bound_mrad ratio q peaking_db f0_khz gm_us c1_pf c2_pf}
    set table [dict create]
    set previous ""
    set end ""
    foreach added $steps_pf {
        set copy [loaded_copy $text [expr {$added * 1e-12}]]
        set netlist [file join $folder wp_cells_$added.spice]
        ::luzcs::write_file $netlist $copy

        # wp is read at the loaded filter's own f0, which falls as the pole comes down
        lassign [::luzcs::datasheet::run_bench wp_ac_$added bench/ac.spice {} {magnitude} {f0_khz q} \
            $netlist] response filter
        lassign [::luzcs::datasheet::run_bench wp_ota_$added bench/ota.spice \
            {"wrdata ota.dat ph1 ph2 gm1 gm2 c1 c2" ""} {ph1 ph2 gm1 gm2 c1 c2} {tail_ua} $netlist] \
            record
        set ota [::luzcs::ota_figures $record [expr {[dict get $filter f0_khz] * 1e3}]]

        set current [dict create wp [dict get $ota wp] ratio [dict get $ota ratio]]
        set row [list $added \
            [format %.4g [expr {[dict get $ota wp] / 1e6}]] \
            [format %.4g [expr {[dict get $ota bound] / 1e6}]] \
            [format %.4g [dict get $ota ratio]] \
            [format %.4f [dict get $filter q]] \
            [format %.3f [::luzcs::datasheet::peaking_db $response $::luzcs::datasheet::passband]] \
            [format %.2f [dict get $filter f0_khz]] \
            [format %.4g [expr {[dict get $ota gm1] * 1e6}]] \
            [format %.4g [expr {[dict get $ota c1] * 1e12}]] \
            [format %.4g [expr {[dict get $ota c2] * 1e12}]]]
        foreach name $names value $row {
            dict lappend table $name $value
        }
        puts [format "%s pF: wp %s Mrad/s, bound %s Mrad/s, ratio %s, Q %s, peaking %s dB, f0 %s kHz" \
            {*}[lrange $row 0 6]]

        set end [finished $previous $current]
        if {$end ne ""} {
            break
        }
        set previous $current
    }
    if {$end eq ""} {
        error "wp still falls at [lindex $steps_pf end] pF, [dict get $current ratio] times the bound"
    }

    set fields [dict merge [::luzcs::datasheet::run_fields wp_sweep] \
        [dict create input_ohm $resistance end $end]]
    set columns {}
    foreach name $names {
        lappend columns $name $name
    }
    ::luzcs::datasheet::write_record [::luzcs::datasheet::record_path wp_sweep] $fields $table $columns

    set ratios [dict get $table ratio]
    set least [lsearch -exact $ratios [::luzcs::smallest $ratios]]
    puts "steps = [llength $ratios]"
    puts "least_ratio = [lindex $ratios $least]"
    puts "added_pf_at_least = [lindex [dict get $table added_pf] $least]"
    puts "q_at_least = [lindex [dict get $table q] $least]"
    puts "peaking_db_at_least = [lindex [dict get $table peaking_db] $least]"
    puts "end: $end"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::wp_sweep::main message]} {
        puts stderr "wp sweep: $message"
        exit 1
    }
}
