#!/usr/bin/env tclsh
# Top-level wiring loads of spice/luzcs_lpf.spice from the extracted top and leaves
#
# Usage: tclsh layout/wiring.tcl EXTRACTED_DIR SPICE_IN SPICE_OUT
# Each load is the capacitance on the net in the flat top's extraction less
# that on the leaf ports it joins, in their own extractions. The pairs in
# `couplings` keep their capacitance between them as one capacitor.

# Net of the top: the leaf ports that it joins, one entry an instance
set joins {
    V1 {luzcs_ota OUT luzcs_ota INP luzcs_caps C1}
    VO {luzcs_ota INN luzcs_ota INN luzcs_ota OUT luzcs_caps C2 luzcs_buffer INP}
    TAIL1 {luzcs_ota TAIL luzcs_dac_steer TAIL1}
    TAIL2 {luzcs_ota TAIL luzcs_dac_steer TAIL2}
    SF1 {luzcs_ota SFB luzcs_dac_steer SF1}
    SF2 {luzcs_ota SFB luzcs_dac_steer SF2}
    IBUF {luzcs_buffer IBIAS luzcs_dac_steer IBUF}
    IN {}
    INF {luzcs_ota INP}
    OUT {luzcs_buffer OUT luzcs_buffer INN}
    EN {luzcs_dac_steer EN luzcs_buffer EN}
    ENB {luzcs_dac_steer ENB luzcs_buffer ENB}
    FSEL {luzcs_caps FSEL}
    IREF {luzcs_dac_steer IREF luzcs_dac_array GATE luzcs_caps IREF}
    BP {luzcs_caps BP}
}

# Top nets whose capacitance to each other is kept between them: the kit's
# MIM over-count of the pole's switched unit lies between INF and its island
# BP, which the 1 MHz mode opens, so it must not load INF to VSS there
set couplings {{INF BP}}

set begin "* begin wiring"
set end "* end wiring"

proc read_text {path} {
    if {![file readable $path]} {
        error "there is no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Capacitance on each net of an extracted netlist, in F, from its C lines.
# Any C line that does not parse stops the run.
proc net_capacitance {path} {
    set totals [dict create]
    set count 0
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set value [lindex $words 3]
        if {[llength $words] < 4 || ![string is double -strict $value] || $value < 0} {
            error "$path: capacitor line not understood: $line"
        }
        foreach net [lrange $words 1 2] {
            set net [string toupper $net]
            set total [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$total + $value}]
        }
        incr count
    }
    if {$count == 0} {
        error "$path holds no capacitors"
    }
    return $totals
}

# Capacitance between two nets of an extracted netlist, in F
proc pair_capacitance {path first second} {
    set total 0.0
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set nets [string toupper [lrange [regexp -all -inline {\S+} $line] 1 2]]
        if {$nets eq [list $first $second] || $nets eq [list $second $first]} {
            set total [expr {$total + [lindex [regexp -all -inline {\S+} $line] 3]}]
        }
    }
    return $total
}

proc wiring_loads {folder} {
    global joins couplings
    set path [file join $folder luzcs_lpf.spice]
    set top [net_capacitance $path]
    set loads {}
    foreach pair $couplings {
        lassign $pair first second
        set between [pair_capacitance $path $first $second]
        if {$between <= 0} {
            error "nets $first and $second have no capacitance between them in the top's extraction"
        }
        foreach net $pair {
            dict set top $net [expr {[dict get $top $net] - $between}]
        }
        lappend loads ${first}_$second [list $between $between 0.0 $pair]
    }
    set leaves [dict create]
    dict for {net ports} $joins {
        if {![dict exists $top $net]} {
            error "net $net is not in the top's extraction"
        }
        set inside 0.0
        foreach {cell port} $ports {
            if {![dict exists $leaves $cell]} {
                dict set leaves $cell [net_capacitance [file join $folder $cell.spice]]
            }
            set cell_totals [dict get $leaves $cell]
            if {![dict exists $cell_totals $port]} {
                error "port $port is not in the extraction of $cell"
            }
            set inside [expr {$inside + [dict get $cell_totals $port]}]
        }
        set wiring [expr {[dict get $top $net] - $inside}]
        if {$wiring < 0} {
            error [format "net %s: the leaves hold %.2f fF, more than the top's %.2f fF" \
                $net [expr {$inside * 1e15}] [expr {[dict get $top $net] * 1e15}]]
        }
        lappend loads $net [list $wiring [dict get $top $net] $inside [list $net VSS]]
    }
    return $loads
}

# The SPICE top with its wiring block replaced
proc rewrite {text loads} {
    global begin end
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "the SPICE top has no wiring block between '$begin' and '$end'"
    }
    set block "$begin: generated by layout/wiring.tcl (make wiring) from the flat\n"
    append block "* extraction of build/layout/luzcs_lpf.gds less the five leaves' own\n"
    foreach {name figures} $loads {
        lassign $figures wiring top inside nets
        if {[lindex $nets 1] ne "VSS"} {
            append block [format "CW%s %s %.2ff \$ between them in the top\n" $name $nets [expr {$wiring * 1e15}]]
            continue
        }
        append block [format "CW%s %s %.2ff \$ top %.2f fF less leaves %.2f fF\n" \
            $name $nets [expr {$wiring * 1e15}] [expr {$top * 1e15}] [expr {$inside * 1e15}]]
    }
    return "[string range $text 0 [expr {$first - 1}]]$block[string range $text $last end]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: wiring.tcl EXTRACTED_DIR SPICE_IN SPICE_OUT"
        exit 2
    }
    lassign $argv folder input output
    if {[catch {
        set text [rewrite [read_text $input] [wiring_loads $folder]]
        set handle [open $output w]
        puts -nonewline $handle $text
        close $handle
    } message]} {
        puts stderr "wiring: $message"
        exit 1
    }
}
