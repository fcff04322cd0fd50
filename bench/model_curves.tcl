# LUZCS datasheet curves of the model beside the transistors

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

namespace eval ::luzcs::curves {
    variable codes {0 16 32 48 63}
    variable drift_temperatures {-40 0 27 85 125}
    variable drift_supplies {1.62 1.98}
    variable model_step 5
}

proc ::luzcs::curves::fields {bench} {
    return [dict merge [::luzcs::datasheet::run_fields $bench] \
        [dict create run "signoff sim bench/datasheet.toml $bench"]]
}

# Gain in dB at a frequency, interpolated in log frequency between response rows
proc ::luzcs::curves::model_gain_db {rows frequency} {
    set previous ""
    foreach row $rows {
        lassign $row at gain
        if {$previous ne ""} {
            lassign $previous below gain_below
            if {$frequency >= $below && $frequency <= $at} {
                set share [expr {log($frequency / $below) / log($at / $below)}]
                return [expr {$gain_below + $share * ($gain - $gain_below)}]
            }
        }
        set previous $row
    }
    error "$frequency Hz lies outside the model's response"
}

# f0 against code, Q split by its causes and, at ss_cold, Q against wp over the
# bound, all from one set of block runs at the corner
proc ::luzcs::curves::corner {} {
    variable codes
    set folder $::env(SIGNOFF_DIR)
    set temperature $::env(SIGNOFF_TEMP)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]
    set params [::luzcs::model::parameters $folder $header $::env(SIGNOFF_NETLIST) \
        [::luzcs::model::temperatures $temperature]]
    file copy -force $params [::luzcs::datasheet::record_path model_params]

    # f0 against code and the Q split at mid-code, in each mode
    foreach fsel {0 1} suffix {"" _fast} {
        set model [::luzcs::model::law $folder $params $temperature $fsel]
        set table [dict create code {} f0_khz {} q {}]
        foreach row $model {
            lassign $row code f0 q
            dict lappend table code $code
            dict lappend table f0_khz [format %.3f [expr {$f0 / 1e3}]]
            dict lappend table q [format %.5f $q]
        }
        ::luzcs::datasheet::write_record [::luzcs::datasheet::record_path law_model$suffix] \
            [dict merge [fields curves] [dict create fsel $fsel]] $table {code code f0_khz f0_khz q q}

        set table [dict create code {} f0_khz {}]
        foreach code $codes {
            set f0 [::luzcs::mode_f0 $folder $header $code $fsel]
            dict lappend table code $code
            dict lappend table f0_khz [format %.3f [expr {$f0 / 1e3}]]
            puts [format "f0%s_code%d_khz = %.3f" $suffix $code [expr {$f0 / 1e3}]]
            puts [format "model%s_code%d_khz = %.3f" $suffix $code [expr {[lindex $model $code 1] / 1e3}]]
        }
        ::luzcs::datasheet::write_record [::luzcs::datasheet::record_path law_transistors$suffix] \
            [dict merge [fields curves] [dict create fsel $fsel]] $table {code code f0_khz f0_khz}

        set split [::luzcs::model::q_split $folder $params 32 $temperature $fsel]
        ::luzcs::datasheet::write_record [::luzcs::datasheet::record_path q_split$suffix] \
            [dict merge [fields curves] [dict create fsel $fsel] $split]
        dict for {name value} $split {
            puts "$name$suffix = $value"
        }
    }

    # The model's gain where the ripple and the stopband floor are read
    set rows [::luzcs::model::response $folder $params 32 $temperature 1e6 100e6]
    set floor [dict create]
    foreach {name frequency} {h_2mhz_db 2e6 h_10mhz_db 10e6 h_50mhz_db 50e6} {
        dict set floor $name [format %.2f [model_gain_db $rows $frequency]]
        puts "model_$name = [dict get $floor $name]"
    }
    ::luzcs::datasheet::write_record [::luzcs::datasheet::record_path model_floor] \
        [dict merge [fields curves] [dict create run "model, signoff sim bench/datasheet.toml curves"] $floor]

    # Q against wp over the bound, where the transistor sweep runs
    if {$::env(SIGNOFF_CORNER) eq "ss_cold"} {
        lassign [::luzcs::model::wp_sweep $folder $params 32 $temperature] bound rows
        set table [dict create ratio {} q {} peaking_db {}]
        foreach row $rows {
            lassign $row ratio q peaking
            dict lappend table ratio $ratio
            dict lappend table q $q
            dict lappend table peaking_db $peaking
        }
        ::luzcs::datasheet::write_record [::luzcs::datasheet::record_path wp_model] \
            [dict merge [fields curves] [dict create run "model, signoff sim bench/datasheet.toml curves" \
                bound_rad $bound]] $table {ratio ratio q q peaking_db peaking_db}
        puts "bound_mrad = [format %.4g [expr {$bound / 1e6}]]"
    }
}

# f0 against temperature with the code trimmed at 27 C and 1.8 V held, at the
# ends of the supply range
proc ::luzcs::curves::drift {} {
    variable drift_temperatures
    variable drift_supplies
    variable model_step
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]

    set trim [::luzcs::trim_search [list ::luzcs::tone_phase $folder \
        [::luzcs::point_header $header 27 1.8]]]
    set code [dict get $trim code]
    puts "code = $code"

    set transistors [dict create vdd {} temperature {} f0_khz {}]
    set model [dict create vdd {} temperature {} f0_khz {}]
    foreach vdd $drift_supplies {
        foreach temperature $drift_temperatures {
            set f0 [::luzcs::measure_f0 $folder [::luzcs::point_header $header $temperature $vdd] $code]
            dict lappend transistors vdd $vdd
            dict lappend transistors temperature $temperature
            dict lappend transistors f0_khz [format %.3f [expr {$f0 / 1e3}]]
            puts [format "f0_%s_%s_khz = %.3f" [string map {. p} $vdd] [string map {- m} $temperature] \
                [expr {$f0 / 1e3}]]
        }

        set place [file join $folder vdd_[string map {. p} $vdd]]
        file mkdir $place
        set params [::luzcs::model::parameters $place [::luzcs::point_header $header 27 $vdd] \
            $::env(SIGNOFF_NETLIST) $drift_temperatures]
        for {set temperature [lindex $drift_temperatures 0]} {$temperature <= [lindex $drift_temperatures end]} \
                {incr temperature $model_step} {
            set f0 [dict get [::luzcs::model::phasor $place $params $code $temperature] phasor_hz]
            dict lappend model vdd $vdd
            dict lappend model temperature $temperature
            dict lappend model f0_khz [format %.3f [expr {$f0 / 1e3}]]
        }
    }
    set run [dict create code $code]
    ::luzcs::datasheet::write_record [::luzcs::datasheet::record_path drift_transistors] \
        [dict merge [fields drift] $run] $transistors {vdd vdd temperature temperature f0_khz f0_khz}
    ::luzcs::datasheet::write_record [::luzcs::datasheet::record_path drift_model] \
        [dict merge [fields drift] $run [dict create run "model, signoff sim bench/datasheet.toml drift"]] \
        $model {vdd vdd temperature temperature f0_khz f0_khz}
}

proc ::luzcs::curves::main {arguments} {
    set commands {corner drift}
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni $commands} {
        error "usage: model_curves.tcl [join $commands |]"
    }
    ::luzcs::require_environment
    foreach key {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            error "$key is not set"
        }
    }
    [lindex $arguments 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::luzcs::curves::main $argv} message]} {
        puts stderr "model curves: $message"
        exit 1
    }
}
