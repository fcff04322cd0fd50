# LUZCS headroom: least Vds - Vdsat of every conducting device at IN = 1.1, 1.2 and 1.3 V,
# at the lowest, middle and highest trim codes

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::luzcs::headroom {
    # Code, power-down and capacitor switches, their logic and the capacitor
    # cell's power-down detector work in triode by design, and the start-up
    # device is off once the bias is up. They are found by their gate net (a
    # TRIM pin, its complement, IREF, EN, ENB, and in the capacitor cell FSEL,
    # TIMER, CLOSE, DOWN, IREF or VSS), since a drawn cell's devices are
    # renumbered.
    variable exempt_gates {luzcs_dac_steer {trim* iref en enb} luzcs_buffer {en enb}
        luzcs_caps {fsel timer close down iref vss}}

    # The wide-swing replica units run in triode too, found by their drain net.
    variable exempt_drains {luzcs_dac_array DREP}

    variable codes {0 32 63}

    # Below this a device counts as off (a hundredth of a unit current).
    variable off_current 1e-9
}

# Inner BSIM4 devices below an instance path, as ngspice names them, each with
# its cell, drain net and gate net
proc ::luzcs::headroom::devices {cells cell path} {
    set found {}
    foreach line [dict get $cells $cell] {
        set words [regexp -all -inline {\S+} $line]
        set instance [string tolower [lindex $words 0]]
        set callee [::luzcs::netlist::callee $line]
        if {[regexp {^sky130_fd_pr__[np]fet_} $callee]} {
            lappend found [list "m.$path.$instance.m$callee" $cell [lindex $words 1] [lindex $words 2]]
        } elseif {[string match sky130_fd_pr__* $callee]} {
            continue
        } elseif {[dict exists $cells $callee]} {
            lappend found {*}[devices $cells $callee $path.$instance]
        } else {
            error "instance $path.$instance calls '$callee', which no netlist defines"
        }
    }
    return $found
}

proc ::luzcs::headroom::exempted {device cell drain gate} {
    variable exempt_gates
    variable exempt_drains
    foreach {owner patterns} $exempt_gates {
        foreach pattern $patterns {
            if {$cell eq $owner && [string match -nocase $pattern $gate]} {
                return 1
            }
        }
    }
    foreach {owner net} $exempt_drains {
        if {$cell eq $owner && [string equal -nocase $drain $net]} {
            return 1
        }
    }
    return 0
}

# Least margin of the conducting devices in one record: {margin device}
proc ::luzcs::headroom::least_margin {table judged} {
    variable off_current
    set margins {}
    foreach device $judged {
        set vds [::luzcs::column $table "@$device\[vds\]"]
        set vdsat [::luzcs::column $table "@$device\[vdsat\]"]
        set current [::luzcs::column $table "@$device\[id\]"]
        foreach drain $vds saturation $vdsat id $current {
            if {abs($id) >= $off_current} {
                lappend margins [dict create margin [expr {abs($drain) - abs($saturation)}] device $device]
            }
        }
    }
    if {[llength $margins] == 0} {
        error "no device conducts"
    }
    return [::luzcs::least_by $margins margin]
}

proc ::luzcs::headroom::main {} {
    variable codes
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]

    set cells [::luzcs::netlist::subcircuits [::luzcs::read_file $::env(SIGNOFF_NETLIST)]]
    foreach part {spice/luzcs_trimdac.spice spice/luzcs_lpf.spice} {
        set cells [dict merge $cells [::luzcs::netlist::subcircuits [::luzcs::read_file $part]]]
    }
    set all [devices $cells luzcs_lpf xdut]
    set judged {}
    foreach entry $all {
        lassign $entry device cell drain gate
        if {![exempted $device $cell $drain $gate]} {
            lappend judged $device
        }
    }
    if {[llength $judged] == 0} {
        error "no devices found below luzcs_lpf"
    }

    set vectors {}
    foreach device $judged {
        foreach quantity {vds vdsat id} {
            lappend vectors "@$device\[$quantity\]"
        }
    }

    # wrdata names the sweep column v-sweep; every other column is one vector
    set results {}
    foreach code $codes {
        set record [file join $folder headroom_$code.dat]
        file delete $record
        set analysis {}
        foreach vector $vectors {
            lappend analysis "save $vector"
        }
        lappend analysis "dc VIN 1.1 1.3 0.1" "set wr_singlescale" "set wr_vecnames" \
            "wrdata $record [join $vectors { }]"
        ::luzcs::run_filter $folder headroom_$code $header $code [join $analysis \n]

        set result [dict merge [least_margin [::luzcs::read_table $record] $judged] [dict create code $code]]
        puts [format "headroom_code%d_mv = %.1f" $code [expr {[dict get $result margin] * 1e3}]]
        lappend results $result
    }
    set worst [::luzcs::least_by $results margin]
    puts "devices = [llength $judged]"
    puts "exempt = [expr {[llength $all] - [llength $judged]}]"
    puts [format "headroom_mv = %.1f" [expr {[dict get $worst margin] * 1e3}]]
    puts "worst device: [dict get $worst device] at code [dict get $worst code]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::headroom::main message]} {
        puts stderr "hr: $message"
        exit 1
    }
}
