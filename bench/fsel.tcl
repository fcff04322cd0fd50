# LUZCS mode changes: FSEL falling and rising with the filter running, IN at 1.1, 1.2 and 1.3 V

source [file join [file dirname [file normalize [info script]]] wake.tcl]

namespace eval ::luzcs::fsel {
    # IN, how EN comes up and the code: EN rising at 30 us after a power-up
    # with EN at VSS, or tied to VDD through the power-up, where the timer
    # must still start from VSS. Code 0 slews longest, so it is the powered
    # case's, where the timer has least time to spare.
    variable cases {{1.1 woken 32} {1.2 woken 32} {1.3 woken 32} {1.2 powered 0}}
    # The supply is up at 10 us and EN rises at 30 us with FSEL at VDD, so the
    # switched parts charge with V1 and VO during the wake-up. Each edge has
    # 30 us to itself; the last 2 us before it give OUT's level there and the
    # last 5 us of its span OUT's settled level.
    variable wake 30e-6
    variable fall 110e-6
    variable rise 140e-6
    variable stop 170e-6
    variable window 2e-6
    variable tail 5e-6
    variable band 2e-3
    # OUT must follow IN before each edge, or the filter is not running
    variable tracking 50e-3
    variable islands {v(xdut.xcaps.b1) v(xdut.xcaps.b2) v(xdut.bp)}
    # the switches' gate, low while they are open
    variable gate v(xdut.xcaps.close)
}

# `tone`, where given, is a sine about IN's level by its amplitude (V),
# frequency (Hz) and phase at time 0 (degrees), and the record then holds IN too
proc ::luzcs::fsel::deck {header netlist input record {enable woken} {code 32} {tone {}}} {
    variable wake
    variable fall
    variable rise
    variable stop
    variable islands
    variable gate
    switch -- $enable {
        woken {set en "en_start=0 en_edge=$wake"}
        powered {set en "en_start=1"}
        default {error "EN '$enable' is neither woken nor powered"}
    }
    set parameters [list code=$code $en "fsel=1 fsel_edge=$fall fsel_back=$rise"]
    set vectors [list v(out) v(vdd) v(fsel) $gate {*}$islands]
    set title "FSEL edges, code $code, IN at $input V, EN $enable"
    if {[llength $tone] == 0} {
        set source "dc $input"
    } else {
        lassign $tone amplitude frequency phase
        if {[llength $tone] != 3 || ![string is double -strict $amplitude] || $amplitude <= 0
                || ![string is double -strict $frequency] || $frequency <= 0
                || ![string is double -strict $phase]} {
            error "tone '$tone' is not a positive amplitude and frequency and a phase"
        }
        set source "sin($input $amplitude $frequency 0 0 $phase)"
        lappend vectors v(in)
        append title ", tone of $amplitude V at $frequency Hz"
    }
    return [::luzcs::wake::powerup_deck $title $header $netlist $parameters $source $stop $vectors $record]
}

# A column's values at times from start to end
proc ::luzcs::fsel::values_in {times values start end} {
    set inside {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $end} {
            lappend inside $value
        }
    }
    if {[llength $inside] == 0} {
        error "the record holds no points from [format %.4g $start] to [format %.4g $end] s"
    }
    return $inside
}

proc ::luzcs::fsel::mean {times values start end} {
    set inside [values_in $times $values $start $end]
    return [expr {[::tcl::mathop::+ {*}$inside] / [llength $inside]}]
}

# The two edges, each with the span that it owns and FSEL's level after it
proc ::luzcs::fsel::edges {} {
    variable fall
    variable rise
    variable stop
    return [list \
        [dict create name fall time $fall end $rise after 0] \
        [dict create name rise time $rise end $stop after 1]]
}

# A net must sit at VSS (level 0) or VDD (level 1) over a window that ends at `end`
proc ::luzcs::fsel::check_level {table column name end level} {
    variable window
    set times [::luzcs::column $table time]
    set start [expr {$end - $window}]
    set value [mean $times [::luzcs::column $table $column] $start $end]
    set supply [mean $times [::luzcs::column $table v(vdd)] $start $end]
    if {abs($value - $level * $supply) > 0.1 * $supply} {
        error [format "%s sits at %.3f V at %.4g s, not at %s" $name $value $end [expr {$level ? "VDD" : "VSS"}]]
    }
}

# Each edge's largest move of OUT from its level before the edge (signed,
# in V) and the time from the edge to OUT's last exit from the band about
# its level at the end of the edge's span, 0 where OUT stays in the band
proc ::luzcs::fsel::edge_figures {table input} {
    variable stop
    variable window
    variable tail
    variable band
    variable tracking
    variable gate
    lassign [::luzcs::wake::out_columns $table $stop] times outs

    set results {}
    foreach edge [edges] {
        set name [dict get $edge name]
        set time [dict get $edge time]
        set end [dict get $edge end]
        set after [dict get $edge after]

        # FSEL and the switches' gate before the edge and at the span's end,
        # so that a timer that never runs out can't pass for a clean edge
        check_level $table v(fsel) FSEL $time [expr {1 - $after}]
        check_level $table v(fsel) FSEL $end $after
        check_level $table $gate CLOSE $time $after
        check_level $table $gate CLOSE $end [expr {1 - $after}]

        set before [mean $times $outs [expr {$time - $window}] $time]
        if {abs($before - $input) > $tracking} {
            error [format "OUT sits at %.4f V before FSEL's %s, not near IN's %.2f V" $before $name $input]
        }

        set span_times {}
        set span_outs {}
        foreach t $times value $outs {
            if {$t > $time && $t <= $end} {
                lappend span_times $t
                lappend span_outs $value
            }
        }
        set final [values_in $times $outs [expr {$end - $tail}] $end]
        set level [mean $times $outs [expr {$end - $tail}] $end]
        set drift [expr {[::tcl::mathfunc::max {*}$final] - [::tcl::mathfunc::min {*}$final]}]
        if {$drift > $band / 4} {
            error [format "OUT still moves by %.2f mV at the end of FSEL's %s" [expr {$drift * 1e3}] $name]
        }

        set move 0.0
        foreach value $span_outs {
            if {abs($value - $before) > abs($move)} {
                set move [expr {$value - $before}]
            }
        }
        set entry [::luzcs::wake::band_entry $span_times $span_outs $level $band $time]
        set settle [expr {$entry eq "" ? 0.0 : $entry - $time}]
        lappend results [dict create edge $name move $move settle $settle before $before level $level]
    }
    return $results
}

# Lowest voltage of the islands over the whole run, and which
proc ::luzcs::fsel::island_low {table} {
    variable islands
    return [::luzcs::least_by [lmap island $islands {
        dict create island $island low [::tcl::mathfunc::min {*}[::luzcs::column $table $island]]
    }] low]
}

proc ::luzcs::fsel::main {} {
    variable cases
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]

    set results {}
    set lows {}
    foreach entry $cases {
        lassign $entry input enable code
        set name fsel_[expr {round($input * 1e3)}]_$enable
        set record [file join $folder $name.dat]
        file delete $record
        ::luzcs::run_deck $folder $name [deck $header $::env(SIGNOFF_NETLIST) $input $record $enable $code]
        set table [::luzcs::read_table $record]
        foreach result [edge_figures $table $input] {
            set tag [dict get $result edge]_[expr {round($input * 1e3)}]_$enable
            puts [format "step_%s_mv = %.3f" $tag [expr {[dict get $result move] * 1e3}]]
            puts [format "settle_%s_us = %.3f" $tag [expr {[dict get $result settle] * 1e6}]]
            lappend results [dict merge $result [dict create input $input enable $enable]]
        }
        lappend lows [dict merge [island_low $table] [dict create input $input enable $enable]]
    }

    set worst [::luzcs::largest_by $results move]
    puts [format "fsel_step_mv = %.3f" [expr {abs([dict get $worst move]) * 1e3}]]
    puts "worst step: FSEL's [dict get $worst edge], IN at [dict get $worst input] V, EN [dict get $worst enable]"
    set worst [::luzcs::largest_by $results settle]
    puts [format "fsel_settle_us = %.3f" [expr {[dict get $worst settle] * 1e6}]]
    puts "worst settling: FSEL's [dict get $worst edge], IN at [dict get $worst input] V, EN [dict get $worst enable]"
    set lowest [::luzcs::least_by $lows low]
    puts [format "island_low_v = %.4f" [dict get $lowest low]]
    puts "lowest island: [dict get $lowest island], IN at [dict get $lowest input] V, EN [dict get $lowest enable]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::fsel::main message]} {
        puts stderr "fsel: $message"
        exit 1
    }
}
