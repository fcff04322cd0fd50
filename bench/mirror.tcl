# LUZCS mirror: stability of the OTA's level-shifted mirror loop (X, follower, SFB, mirror gates)

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::luzcs::mirror {
    variable codes {0 32 63}
}

# A copy of luzcs_ota, named luzcs_ota_open, whose follower gate is cut from X
# and driven from X through an AC source. The follower is found by its nets
# alone (an nfet with its gate on X and SFB on one side), so the copy works on
# the schematic and on the extracted cell, whose devices are renumbered and
# whose source and drain may come either way round.
proc ::luzcs::mirror::open_copy {text} {
    set inside 0
    set found 0
    set body {}
    foreach line [::luzcs::netlist::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq "luzcs_ota"} {
            set inside 1
            lappend body [join [lreplace $words 1 1 luzcs_ota_open] " "]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$keyword eq ".ends"} {
            lappend body "Vmirror_break MIRROR_GATE X dc 0 ac 1" ".ends luzcs_ota_open"
            break
        }
        if {[string match x* $keyword] && [llength $words] >= 6} {
            set callee [::luzcs::netlist::callee $line]
            lassign [lrange $words 1 4] drain gate source bulk
            set on_sfb [expr {[string equal -nocase $source SFB] || [string equal -nocase $drain SFB]}]
            if {[string match sky130_fd_pr__nfet_* $callee] && [string equal -nocase $gate X] && $on_sfb} {
                set words [lreplace $words 2 2 MIRROR_GATE]
                incr found
            }
        }
        lappend body [join $words " "]
    }
    if {!$inside} {
        error "the netlist defines no luzcs_ota"
    }
    if {[lindex $body end] ne ".ends luzcs_ota_open"} {
        error "luzcs_ota has no .ends"
    }
    if {$found == 0} {
        error "luzcs_ota has no follower, an nfet with its gate on X and its source on SFB"
    }
    return "$text\n[join $body \n]\n"
}

# Both OTAs as in the core, inputs at the common mode and outputs held at 1.2 V,
# each with its DAC tail at the code. In the whole filter the biquad's own loop
# closes around the follower as well and swamps the reading below f0, so the
# mirror loop is measured here, where it is the only loop.
proc ::luzcs::mirror::deck {header netlist code record} {
    set root [pwd]
    set text "* LUZCS mirror loop, code $code\n$header\n"
    append text ".include $netlist\n.include [file join $root spice/luzcs_trimdac.spice]\n"
    append text "VDD vdd 0 {vdd}\nVINP inp 0 1.2\nVINN inn 0 1.2\nVOUT1 out1 0 1.2\nVOUT2 out2 0 1.2\n"
    append text "XOTA1 vdd 0 inp inn out1 tail1 sfb1 luzcs_ota_open\n"
    append text "XOTA2 vdd 0 inp inn out2 tail2 sfb2 luzcs_ota_open\n"
    append text "BIREF 0 iref I=10u*(temper+273.15)/300.15\n"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
        append text "RTRIM$bit $level trim$bit 1k\n"
    }
    append text "VIBUF ibuf 0 0.8\n"
    append text "XDAC vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 tail1 tail2 sfb1 sfb2 ibuf vdd enb luzcs_trimdac\n"

    # T = -v(X)/v(gate): the break source sits between X and the follower gate
    set columns {}
    set control [list "save v(xota1.x) v(xota1.mirror_gate) v(xota2.x) v(xota2.mirror_gate)" \
        "ac dec 40 10k 1g"]
    foreach ota {1 2} {
        lappend control "let loop$ota = -v(xota$ota.x)/v(xota$ota.mirror_gate)" \
            "let magnitude$ota = abs(loop$ota)" "let phase$ota = 180/pi*cph(loop$ota)"
        lappend columns magnitude$ota phase$ota
    }
    lappend control "set wr_singlescale" "set wr_vecnames" "wrdata $record [join $columns { }]"
    append text ".control\n[join $control \n]\n.endc\n.end"
    return $text
}

# Margin of one OTA from the record's columns magnitudeN and phaseN
proc ::luzcs::mirror::margin {table ota} {
    set loop [dict create frequency [::luzcs::column $table frequency] \
        magnitude [::luzcs::column $table magnitude$ota] phase [::luzcs::column $table phase$ota]]
    return [::luzcs::phase_margin $loop]
}

proc ::luzcs::mirror::main {} {
    variable codes
    ::luzcs::require_environment
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]
    set netlist [file join $folder mirror_cells.spice]
    ::luzcs::write_file $netlist [open_copy [::luzcs::read_file $::env(SIGNOFF_NETLIST)]]

    set results {}
    foreach code $codes {
        set record [file join $folder mirror_$code.dat]
        file delete $record
        ::luzcs::run_deck $folder mirror_$code [deck $header $netlist $code $record]
        set table [::luzcs::read_table $record]
        foreach ota {1 2} {
            set result [dict merge [margin $table $ota] [dict create ota $ota code $code]]
            puts [format "mirror_pm_ota%d_code%d_deg = %.2f" $ota $code [dict get $result margin]]
            lappend results $result
        }
    }
    set worst [::luzcs::least_by $results margin]
    puts [format "mirror_pm_deg = %.2f" [dict get $worst margin]]
    puts [format "mirror_ugf_mhz = %.2f" [expr {[dict get $worst frequency] / 1e6}]]
    puts "worst case: OTA[dict get $worst ota], code [dict get $worst code]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::mirror::main message]} {
        puts stderr "mirror: $message"
        exit 1
    }
}
