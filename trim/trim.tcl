#!/usr/bin/env tclsh
# LUZCS production trim: small-signal 500 kHz tone, phase against -90 degrees, binary search of TRIM5..TRIM0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::luzcs {
    variable tone 500e3
    variable target -90.0
    variable codes 64
}

# MSB first: a bit is kept while the lag at the tone still exceeds 90 degrees,
# since f0 rises with the code. The last code below the crossing is then compared
# with the next one up, and the nearer of the two is kept, which holds the error
# to half a step. `measure` is a command prefix that returns the phase at the tone
# for a code.
proc ::luzcs::trim_search {measure} {
    variable target
    variable codes

    set phases [dict create]
    set code 0
    for {set bit [expr {$codes / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set trial [expr {$code | $bit}]
        set phase [{*}$measure $trial]
        dict set phases $trial $phase
        if {$phase < $target} {
            set code $trial
        }
    }

    if {![dict exists $phases $code]} {
        dict set phases $code [{*}$measure $code]
    }
    set phase [dict get $phases $code]

    if {$code == $codes - 1 && $phase < $target} {
        error "out of range: phase [format %.2f $phase] deg at code $code, f0 stays below the tone"
    }
    if {$code == 0 && $phase >= $target} {
        error "out of range: phase [format %.2f $phase] deg at code 0, f0 stays above the tone"
    }

    set next [expr {$code + 1}]
    if {![dict exists $phases $next]} {
        dict set phases $next [{*}$measure $next]
    }
    set best [nearer_code $code $phase $next [dict get $phases $next] $target]
    return [dict create code $best phase [dict get $phases $best] runs [dict size $phases]]
}

# Simulation

# A header's text with its temperature set and, where given, its supply
proc ::luzcs::point_header {text temperature {vdd ""}} {
    if {![string is double -strict $temperature]} {
        error "temperature '$temperature' is not a number"
    }
    if {$vdd ne "" && (![string is double -strict $vdd] || $vdd <= 0)} {
        error "supply '$vdd' is not a positive number"
    }

    set out {}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temperature"
            lappend found temp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            if {$vdd ne ""} {
                set line ".param vdd=$vdd"
            }
            lappend found vdd
        }
        lappend out $line
    }
    foreach key {temp vdd} {
        if {$key ni $found} {
            error "header sets no $key"
        }
    }
    return [join $out \n]
}

# Header for the trim itself: the point's process and mismatch, at 27 C and 1.8 V.
proc ::luzcs::trim_header {header} {
    set text [read_file $header]
    if {[catch {point_header $text 27 1.8} result]} {
        error "$header: $result"
    }
    return $result
}

# What signoff sets for a command bench
proc ::luzcs::require_environment {} {
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            error "$key is not set"
        }
    }
}

proc ::luzcs::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::luzcs::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# One ngspice run of a deck in its own folder, on one thread
proc ::luzcs::run_deck {folder name text} {
    set deck [file join $folder $name.sp]
    write_file $deck $text
    write_file [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message"
    }
    return $log
}

# The SPICE levels that a deck adds to the supplied cells. The whole macro
# extracted flat already holds them, so its deck takes the fixture alone.
proc ::luzcs::filter_parts {netlist} {
    if {![file readable $netlist]} {
        error "there is no netlist $netlist"
    }
    if {[regexp -nocase -line {^\s*\.subckt\s+luzcs_lpf\s} [read_file $netlist]]} {
        return {bench/fixture.spice}
    }
    return {spice/luzcs_trimdac.spice spice/luzcs_lpf.spice bench/fixture.spice}
}

# One ngspice run of the filter in the shared fixture. `analysis` is the .control
# body that writes the record. A bench that corrects the supplied cells passes
# its own copy of their netlist.
# The filter in the fixture at a code. An FSEL level of 0 or 1 is set after the
# fixture, so that it wins; without one the fixture's own level stands.
proc ::luzcs::filter_deck {name header code analysis netlist {fsel ""}} {
    check_code $code
    if {$fsel ni {"" 0 1}} {
        error "fsel '$fsel' is neither 0 nor 1"
    }
    set root [pwd]
    set text "* LUZCS run $name, code $code\n$header\n"
    append text ".include $netlist\n"
    foreach part [filter_parts $netlist] {
        append text ".include [file join $root $part]\n"
    }
    append text ".param code=$code\n"
    if {$fsel ne ""} {
        append text ".param fsel=$fsel\n"
    }
    append text "VDD vdd 0 {vdd}\nVIN src 0 dc 1.2 ac 1\n"
    append text ".control\n$analysis\n.endc\n.end"
    return $text
}

proc ::luzcs::run_filter {folder name header code analysis {netlist ""} {fsel ""}} {
    if {$netlist eq ""} {
        set netlist $::env(SIGNOFF_NETLIST)
    }
    return [run_deck $folder $name [filter_deck $name $header $code $analysis $netlist $fsel]]
}

proc ::luzcs::check_code {code} {
    variable codes
    if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
        error "code '$code' is not a trim code from 0 to [expr {$codes - 1}]"
    }
}

proc ::luzcs::tone_phase {folder header code} {
    variable tone
    set record [file join $folder tone_$code.dat]
    file delete $record
    run_filter $folder tone_$code $header $code [join [list \
        "ac lin 1 $tone $tone" \
        "let ph = cph(v(out)/v(in))*180/pi" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $record ph"] \n]
    set table [read_table $record]
    set frequencies [column $table frequency]
    if {[llength $frequencies] != 1 || abs([lindex $frequencies 0] / $tone - 1) > 1e-6} {
        error "record $record does not hold exactly the tone"
    }
    return [lindex [column $table ph] 0]
}

proc ::luzcs::measure_f0 {folder header code {netlist ""}} {
    variable target
    set record [file join $folder f0.dat]
    file delete $record
    run_filter $folder f0 $header $code [join [list \
        "ac dec 200 100k 2meg" \
        "let ph = cph(v(out)/v(in))*180/pi" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $record ph"] \n] $netlist
    return [crossing_frequency [read_table $record] ph $target]
}

# -90 degree frequency of a phase record. The phase must start in the
# passband, so that a record whose f0 lies below the sweep can't pass.
proc ::luzcs::passband_f0 {table} {
    variable target
    set phases [column $table ph]
    if {[lindex $phases 0] <= -45} {
        error [format "phase is %.1f degrees at the start of the record, not in the passband" \
            [lindex $phases 0]]
    }
    return [crossing_frequency $table ph $target]
}

# f0 with FSEL at 0 or 1 at a code, over a sweep that holds both modes
proc ::luzcs::mode_f0 {folder header code fsel {netlist ""}} {
    set name f0_fsel$fsel
    set record [file join $folder $name.dat]
    file delete $record
    run_filter $folder $name $header $code [join [list \
        "save v(in) v(out)" \
        "ac dec 200 100k 10meg" \
        "let ph = cph(v(out)/v(in))*180/pi" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $record ph"] \n] $netlist $fsel
    return [passband_f0 [read_table $record]]
}

# Trim at 27 C and 1.8 V, then measure f0 at the point with the code held.
proc ::luzcs::trim_main {} {
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)

    set trim_header [trim_header $::env(SIGNOFF_HEADER)]
    set result [trim_search [list ::luzcs::tone_phase $folder $trim_header]]
    set code [dict get $result code]

    set f0 [measure_f0 $folder [read_file $::env(SIGNOFF_HEADER)] $code]

    puts "code = $code"
    puts [format "tone_phase_deg = %.3f" [dict get $result phase]]
    puts [format "f0_khz = %.3f" [expr {$f0 / 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::trim_main message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
