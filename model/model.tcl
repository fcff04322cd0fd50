# Runs of the LUZCS SystemVerilog model in Icarus Verilog

namespace eval ::luzcs::model {
    variable home [file dirname [file normalize [info script]]]
    variable sources {luzcs_lpf.sv luzcs_lpf_tb.sv}
}

# One compiled testbench a parameter file and temperature, since both are parameters
proc ::luzcs::model::compile {folder params temperature {name model}} {
    variable home
    variable sources

    if {![file exists $params]} {
        error "model parameter file $params is missing"
    }
    if {![string is double -strict $temperature]} {
        error "temperature '$temperature' is not a number"
    }
    set image [file join $folder $name.vvp]
    set command [list iverilog -g2012 -o $image \
        -Pluzcs_lpf_tb.PARAMETER_FILE="[file normalize $params]" \
        -Pluzcs_lpf_tb.TEMPERATURE=$temperature]
    foreach source $sources {
        lappend command [file join $home $source]
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $image
}

# Runs a compiled testbench and returns what it printed. vvp ends with status 1
# on the model's $fatal, which carries the reason.
proc ::luzcs::model::run {image args} {
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        set reasons [lsearch -all -inline -regexp [split $output \n] {FATAL|error}]
        error "model run failed: [join [expr {$reasons eq {} ? [list $output] : $reasons}] { }]"
    }
    return $output
}

# The `name = value` lines of a run
proc ::luzcs::model::figures {output names} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "model printed '$value' for $name"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "model printed no $name"
        }
    }
    return $figures
}

# One run at a code in a mode of the testbench, and the figures it prints.
# FSEL is 0 for the 500 kHz mode and 1 for the fast mode.
proc ::luzcs::model::measure {folder params code temperature fsel mode names args} {
    check_code $code
    check_fsel $fsel
    set image [compile $folder $params $temperature]
    return [figures [run $image +mode=$mode +code=$code +fsel=$fsel {*}$args] $names]
}

# f0 at a code from the phasor response and from the tone search, and Q
proc ::luzcs::model::f0 {folder params code temperature {fsel 0}} {
    return [measure $folder $params $code $temperature $fsel f0 {phasor_hz tone_hz q}]
}

# f0 and Q at a code from the phasor response alone
proc ::luzcs::model::phasor {folder params code temperature {fsel 0}} {
    return [measure $folder $params $code $temperature $fsel phasor {phasor_hz q}]
}

# Phasor response from start to stop Hz, 100 points a decade: rows of
# {frequency magnitude_db phase_deg}
proc ::luzcs::model::response {folder params code temperature start stop {fsel 0}} {
    check_code $code
    check_fsel $fsel
    set image [compile $folder $params $temperature]
    set output [run $image +mode=response +code=$code +fsel=$fsel +start=$start +stop=$stop]
    return [rows $output frequency 3]
}

# Q with the ideal elements, with each non-ideal part alone, and with all
proc ::luzcs::model::q_split {folder params code temperature {fsel 0}} {
    return [measure $folder $params $code $temperature $fsel qsplit {q_ideal q_wp q_node q_go q_buffer q_tail q_all}]
}

# Error of OUT against its final level over the second and the last quarter
# after a 10 mV step
proc ::luzcs::model::settle {folder params code temperature duration {fsel 0}} {
    return [measure $folder $params $code $temperature $fsel settle {early_error_v late_error_v} \
        +duration=$duration]
}

# EN low with a tone at IN, then high: the largest |OUT| while low and the
# time from the edge to OUT within 2 mV of its final value
proc ::luzcs::model::wake {folder params code temperature duration {fsel 0}} {
    return [measure $folder $params $code $temperature $fsel wake {low_v wake_s} +duration=$duration]
}

# 10 mV at IN held, then FSEL turned over: OUT's level before and its largest
# move after
proc ::luzcs::model::switch {folder params code temperature duration {fsel 0}} {
    return [measure $folder $params $code $temperature $fsel switch {settled_v move_v} +duration=$duration]
}

proc ::luzcs::model::check_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "code '$code' out of range 0 to 63"
    }
}

proc ::luzcs::model::check_fsel {fsel} {
    if {$fsel ne "0" && $fsel ne "1"} {
        error "FSEL '$fsel' is not 0 or 1"
    }
}

# Rows of whitespace-separated numbers printed after a header line that starts with `first`
proc ::luzcs::model::rows {output first count} {
    set rows {}
    set started 0
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$started} {
            set started [expr {[lindex $words 0] eq $first}]
            continue
        }
        if {[llength $words] == 0 || [regexp {^\S+:\d+:} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != $count} {
            error "model printed '$line' where $count numbers belong"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]} {
                error "model printed '$word' in '$line'"
            }
        }
        lappend rows $words
    }
    if {!$started || [llength $rows] == 0} {
        error "model printed no rows after '$first'"
    }
    return $rows
}

# Phasor f0 and Q at every code: rows of {code f0_hz q}
proc ::luzcs::model::law {folder params temperature {fsel 0}} {
    check_fsel $fsel
    set image [compile $folder $params $temperature]
    set output [run $image +mode=law +fsel=$fsel]
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^code (\d+) f0_hz (\S+) q (\S+)} $line -> code f0 q]} {
            lappend rows [list $code $f0 $q]
        }
    }
    if {[llength $rows] != 64} {
        error "model printed [llength $rows] codes of 64"
    }
    return $rows
}

# Q and peaking with both OTA poles set from 64 times the bound down to 1.05:
# the bound in rad/s and rows of {ratio q peaking_db}
proc ::luzcs::model::wp_sweep {folder params code temperature {fsel 0}} {
    check_code $code
    check_fsel $fsel
    set image [compile $folder $params $temperature]
    set output [run $image +mode=wpsweep +code=$code +fsel=$fsel]
    set bound [dict get [figures $output bound_rad] bound_rad]
    return [list $bound [rows $output ratio 3]]
}

# The buck current-sense signal through the model, written to a record of time,
# in and out. `signal` holds common, ripple_vpp, step_size, period and rise_time
# in volts and seconds, and with_ripple 0 or 1; the step comes halfway.
proc ::luzcs::model::ripple {folder params code temperature duration signal record {every 10} {fsel 0}} {
    check_code $code
    check_fsel $fsel
    set settings {}
    foreach key {common ripple_vpp step_size period rise_time with_ripple} {
        if {![dict exists $signal $key] || ![string is double -strict [dict get $signal $key]]} {
            error "ripple signal has no number for $key"
        }
        lappend settings +$key=[dict get $signal $key]
    }
    set image [compile $folder $params $temperature ripple]
    file delete $record
    run $image +mode=ripple +code=$code +fsel=$fsel +duration=$duration +record=$record +every=$every \
        {*}$settings
    if {![file exists $record]} {
        error "model wrote no record $record"
    }
    return $record
}
