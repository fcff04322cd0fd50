# LUZCS headroom: least Vds - Vdsat of every conducting device at IN = 1.1, 1.2 and 1.3 V

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

namespace eval ::luzcs::headroom {
    # Code switches, their inverters and the wide-swing replica units work in
    # triode by design, and the start-up device is off once the bias is up.
    variable exempt {
        *.xsteer.xmnon* *.xsteer.xmnoff* *.xsteer.xmpinv* *.xsteer.xmninv*
        *.xsteer.xmnstart.* *.xarray.xmrep_*
    }

    # Below this a device counts as off (a hundredth of a unit current).
    variable off_current 1e-9
}

# Subcircuits of a SPICE file: name -> list of instance lines, continuations joined.
proc ::luzcs::headroom::subcircuits {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            dict set cells $current {}
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match -nocase x* $keyword]} {
            dict lappend cells $current $line
        }
    }
    return $cells
}

# The subcircuit or model an instance line calls: its last word without '='.
proc ::luzcs::headroom::callee {line} {
    set callee ""
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set callee [string tolower $word]
    }
    return $callee
}

# Inner BSIM4 devices below an instance path, as ngspice names them.
proc ::luzcs::headroom::devices {cells cell path} {
    set found {}
    foreach line [dict get $cells $cell] {
        set instance [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        set callee [callee $line]
        if {[regexp {^sky130_fd_pr__[np]fet_} $callee]} {
            lappend found "m.$path.$instance.m$callee"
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

proc ::luzcs::headroom::main {} {
    variable exempt
    variable off_current
    foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            error "$key is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set root [pwd]
    set parts [list spice/luzcs_trimdac.spice spice/luzcs_lpf.spice]

    set cells [subcircuits $::env(SIGNOFF_NETLIST)]
    foreach part $parts {
        set cells [dict merge $cells [subcircuits [file join $root $part]]]
    }
    set all [devices $cells luzcs_lpf xdut]
    set judged {}
    foreach device $all {
        set skip 0
        foreach pattern $exempt {
            if {[string match $pattern $device]} {
                set skip 1
            }
        }
        if {!$skip} {
            lappend judged $device
        }
    }
    if {[llength $judged] == 0} {
        error "no devices found below luzcs_lpf"
    }

    # Deck
    set record [file join $folder headroom.dat]
    file delete $record
    set handle [open $::env(SIGNOFF_HEADER) r]
    set header [read $handle]
    close $handle
    set vectors {}
    foreach device $judged {
        foreach quantity {vds vdsat id} {
            lappend vectors "@$device\[$quantity\]"
        }
    }
    set analysis {}
    foreach vector $vectors {
        lappend analysis "save $vector"
    }
    lappend analysis "dc VIN 1.1 1.3 0.1" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $record [join $vectors { }]"
    ::luzcs::run_filter $folder headroom $header 32 [join $analysis \n]

    # wrdata names the sweep column v-sweep; every other column is one vector
    set table [::luzcs::read_table $record]
    set least ""
    set worst ""
    foreach device $judged {
        set vds [::luzcs::column $table "@$device\[vds\]"]
        set vdsat [::luzcs::column $table "@$device\[vdsat\]"]
        set current [::luzcs::column $table "@$device\[id\]"]
        foreach drain $vds saturation $vdsat id $current {
            if {abs($id) < $off_current} {
                continue
            }
            set margin [expr {abs($drain) - abs($saturation)}]
            if {$least eq "" || $margin < $least} {
                set least $margin
                set worst $device
            }
        }
    }
    if {$least eq ""} {
        error "no device conducts"
    }
    puts "devices = [llength $judged]"
    puts "exempt = [expr {[llength $all] - [llength $judged]}]"
    puts [format "headroom_mv = %.1f" [expr {$least * 1e3}]]
    puts "worst device: $worst"
}

if {[catch ::luzcs::headroom::main message]} {
    puts stderr "hr: $message"
    exit 1
}
