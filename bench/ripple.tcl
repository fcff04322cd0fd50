# LUZCS ripple: a synthetic buck current-sense signal through the filter, with and without its ripple

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] datasheet.tcl]
source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

namespace eval ::luzcs::ripple {
    # Synthetic signal. A triangle of `ripple` volts peak to peak starts on a
    # trough at time 0, about an average that rises by `step` at `step_time`,
    # a trough too.
    variable period 500e-9
    variable ripple 0.2
    variable common 1.15
    variable step 0.1
    variable step_time 15e-6
    variable edge 5e-9

    # Transistor run
    variable stop 30e-6
    variable timestep 2e-9
    variable code 32

    # Long model run, sampled every 10 model steps of 1 ns
    variable long_stop 2e-3
    variable long_every 10

    # Figures over the last whole periods before the step and before the end
    variable periods 2
    variable least_samples 20
    variable settle_share 0.01

    # The 500 kHz mode as above, and the fast mode with FSEL at VDD under a
    # 4 MHz buck. `transistors` is the pattern of the corners that run the
    # transistors, and `prefix` starts the names of the mode's records. The
    # long run's samples must land on the triangle's crests, or the input's
    # mean reads low: every 10 ns missed each 125 ns crest by 0.16 mV.
    variable fsel 0
    variable prefix ""
    variable transistors *
    variable modes {
        slow {fsel 0 prefix "" transistors * period 500e-9 step_time 15e-6 stop 30e-6 timestep 2e-9
              long_stop 2e-3 long_every 10}
        fast {fsel 1 prefix fast_ transistors tt period 250e-9 step_time 7.5e-6 stop 15e-6 timestep 1e-9
              long_stop 1e-3 long_every 5}
    }
}

proc ::luzcs::ripple::use_mode {name} {
    variable modes
    if {![dict exists $modes $name]} {
        error "no ripple mode '$name', only [join [dict keys $modes] { and }]"
    }
    dict for {key value} [dict get $modes $name] {
        variable $key $value
    }
}

# Signal

proc ::luzcs::ripple::triangle {time} {
    variable period
    set phase [expr {$time / $period - floor($time / $period)}]
    if {$phase < 0.5} {
        return [expr {4.0 * $phase - 1.0}]
    }
    return [expr {3.0 - 4.0 * $phase}]
}

proc ::luzcs::ripple::average {time} {
    variable common
    variable step
    variable step_time
    variable edge
    if {$time <= $step_time} {
        return $common
    }
    if {$time >= $step_time + $edge} {
        return [expr {$common + $step}]
    }
    return [expr {$common + $step * ($time - $step_time) / $edge}]
}

proc ::luzcs::ripple::input {time with_ripple} {
    variable ripple
    set value [average $time]
    if {$with_ripple} {
        set value [expr {$value + $ripple / 2.0 * [triangle $time]}]
    }
    return $value
}

# Corners of the piecewise-linear input up to `stop`, as {time value} pairs
proc ::luzcs::ripple::corners {stop with_ripple} {
    variable period
    variable step_time
    variable edge
    if {![string is double -strict $stop] || $stop <= 0} {
        error "run length '$stop' is not a positive time"
    }

    set times [list 0.0 $stop]
    if {$step_time < $stop} {
        lappend times $step_time [expr {min($step_time + $edge, $stop)}]
    }
    if {$with_ripple} {
        for {set k 1} {$k * $period / 2.0 < $stop} {incr k} {
            lappend times [expr {$k * $period / 2.0}]
        }
    }

    # Times on a femtosecond grid, so that a corner met twice is one corner
    set points {}
    foreach time [lsort -real -unique [lmap time $times {expr {round($time * 1e15) / 1e15}}]] {
        lappend points [list $time [input $time $with_ripple]]
    }
    return $points
}

proc ::luzcs::ripple::source_line {name points} {
    set words {}
    foreach point $points {
        lassign $point time value
        lappend words [format "%.6e %.6f" $time $value]
    }
    set lines {}
    for {set i 0} {$i < [llength $words]} {incr i 6} {
        lappend lines "+ [join [lrange $words $i [expr {$i + 5}]] { }]"
    }
    return "$name src 0 pwl(\n[join $lines \n]\n+ )"
}

# Measurement on a table with a rising time column

proc ::luzcs::ripple::interpolate {times values time} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set low [lindex $times [expr {$i - 1}]]
        set high [lindex $times $i]
        if {$low <= $time && $time <= $high} {
            set before [lindex $values [expr {$i - 1}]]
            return [expr {$before + ([lindex $values $i] - $before) * ($time - $low) / ($high - $low)}]
        }
    }
    error "time $time s lies outside the record"
}

# The samples of one column from start to stop, with the values at both ends
# interpolated: {times values}
proc ::luzcs::ripple::window {table name start stop} {
    variable least_samples
    set times [::luzcs::column $table time]
    set values [::luzcs::column $table $name]
    if {$stop <= $start} {
        error "window from $start to $stop s is empty"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            error "record times do not rise at row $i"
        }
    }
    if {[llength $times] < 2 || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "the record does not cover $start to $stop s"
    }

    set inside_times [list $start]
    set inside_values [list [interpolate $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend inside_times $time
            lappend inside_values $value
        }
    }
    set count [expr {[llength $inside_times] - 1}]
    if {$count < $least_samples} {
        error "the record holds $count samples from $start to $stop s, fewer than $least_samples"
    }
    lappend inside_times $stop
    lappend inside_values [interpolate $times $values $stop]
    return [list $inside_times $inside_values]
}

proc ::luzcs::ripple::peak_to_peak {table name start stop} {
    lassign [window $table $name $start $stop] times values
    set values [lsort -real $values]
    return [expr {[lindex $values end] - [lindex $values 0]}]
}

# Trapezoidal mean, exact for a piecewise-linear signal sampled at its corners
proc ::luzcs::ripple::mean {table name start stop} {
    lassign [window $table $name $start $stop] times values
    set area 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set width [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
        set area [expr {$area + $width * ([lindex $values $i] + [lindex $values [expr {$i - 1}]]) / 2.0}]
    }
    return [expr {$area / ($stop - $start)}]
}

proc ::luzcs::ripple::attenuation_db {peak_to_peak} {
    variable ripple
    if {![string is double -strict $peak_to_peak] || $peak_to_peak <= 0} {
        error "ripple '$peak_to_peak' V at OUT is not a positive peak to peak"
    }
    return [expr {20.0 * log10($ripple / $peak_to_peak)}]
}

# Figures of the runs with and without the ripple, from column `name` of each
# table, over the last whole periods before the step and before the end
proc ::luzcs::ripple::figures {with without name step_time stop} {
    variable period
    variable periods
    if {$step_time + $periods * $period > $stop} {
        error "a run of $stop s leaves no whole periods after the step at $step_time s"
    }
    set spans [dict create \
        before [list [expr {$step_time - $periods * $period}] $step_time] \
        end [list [expr {$stop - $periods * $period}] $stop]]

    set result [dict create]
    dict for {place span} $spans {
        lassign $span start finish
        set ripple [peak_to_peak $with $name $start $finish]
        set level [mean $without $name $start $finish]
        dict set result ripple_$place $ripple
        dict set result attenuation_$place [attenuation_db $ripple]
        dict set result shift_$place [expr {[mean $with $name $start $finish] - $level}]
        dict set result level_$place $level
    }
    dict set result step [expr {[dict get $result level_end] - [dict get $result level_before]}]
    return $result
}

# Mean of OUT less mean of IN over the last whole periods before the step and
# before the end
proc ::luzcs::ripple::average_error {table step_time stop} {
    variable period
    variable periods
    set result [dict create]
    foreach {place finish} [list before $step_time end $stop] {
        set start [expr {$finish - $periods * $period}]
        dict set result error_$place [expr {[mean $table out $start $finish] - [mean $table in $start $finish]}]
    }
    return $result
}

# OUT averaged over one ripple period centred on each sample, so that the
# ripple drops out of the step response
proc ::luzcs::ripple::period_average {table name} {
    variable period
    set times [::luzcs::column $table time]
    set values [::luzcs::column $table $name]
    set count [llength $times]
    if {$count < 3} {
        error "the record holds $count samples"
    }
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set span [expr {int(round($period / $spacing))}]
    if {abs($span * $spacing / $period - 1.0) > 1e-6 || $span < 2} {
        error "sample spacing $spacing s does not divide the ripple period $period s"
    }
    set half [expr {$span / 2}]
    set sum 0.0
    for {set i 0} {$i < $span} {incr i} {
        set sum [expr {$sum + [lindex $values $i]}]
    }
    set averaged_times {}
    set averaged {}
    for {set i 0} {$i + $span <= $count} {incr i} {
        if {$i > 0} {
            set sum [expr {$sum - [lindex $values [expr {$i - 1}]] + [lindex $values [expr {$i + $span - 1}]]}]
        }
        lappend averaged_times [lindex $times [expr {$i + $half}]]
        lappend averaged [expr {$sum / $span}]
    }
    return [dict create time $averaged_times $name $averaged]
}

# Time from the step until the period-averaged OUT stays within a share of the
# step of its final level, the mean of the last whole periods
proc ::luzcs::ripple::settling_time {table step_time stop} {
    variable period
    variable periods
    variable settle_share
    set averaged [period_average $table out]
    set before [mean $table out [expr {$step_time - $periods * $period}] $step_time]
    set final [mean $table out [expr {$stop - $periods * $period}] $stop]
    set band [expr {$settle_share * abs($final - $before)}]
    if {$band <= 0} {
        error "OUT does not step"
    }
    set last ""
    foreach time [dict get $averaged time] value [dict get $averaged out] {
        if {$time >= $step_time && abs($value - $final) > $band} {
            set last $time
        }
    }
    if {$last eq ""} {
        error "OUT never leaves the band after the step"
    }
    if {$last >= [lindex [dict get $averaged time] end]} {
        error "OUT does not settle within the run"
    }
    return [expr {$last - $step_time}]
}

# Transistor runs

proc ::luzcs::ripple::deck {header netlist points record} {
    variable code
    variable stop
    variable timestep
    variable fsel
    set root [pwd]
    set text "* LUZCS ripple, code $code, FSEL at $fsel\n$header\n.include $netlist\n"
    foreach part {spice/luzcs_trimdac.spice spice/luzcs_lpf.spice bench/fixture.spice} {
        append text ".include [file join $root $part]\n"
    }
    append text ".param code=$code\n.param fsel=$fsel\nVDD vdd 0 {vdd}\n[source_line VIN $points]\n"

    # The time step is held to the output grid, so that both runs meet the same
    # numerical error and their difference is the circuit's.
    set control [list "save v(out)" "tran $timestep $stop 0 $timestep" "linearize v(out)" \
        "let out = v(out)" "set wr_singlescale" "set wr_vecnames" "wrdata $record out"]
    append text ".control\n[join $control \n]\n.endc\n.end"
    return $text
}

proc ::luzcs::ripple::signal {with_ripple} {
    variable common
    variable ripple
    variable step
    variable period
    variable edge
    return [dict create common $common ripple_vpp $ripple step_size $step period $period \
        rise_time $edge with_ripple $with_ripple]
}

# Prints the figures and keeps them for the record of the run
proc ::luzcs::ripple::report {prefix result} {
    foreach place {before end} {
        keep [format "%sripple_%s_mvpp" $prefix $place] [format %.3f [expr {[dict get $result ripple_$place] * 1e3}]]
        keep [format "%sattenuation_%s_db" $prefix $place] [format %.2f [dict get $result attenuation_$place]]
        keep [format "%sshift_%s_mv" $prefix $place] [format %.3f [expr {[dict get $result shift_$place] * 1e3}]]
    }
    keep ${prefix}step_mv [format %.2f [expr {[dict get $result step] * 1e3}]]
}

# A figure goes into the mode's record by its name and is printed with the
# mode's prefix, so that both modes' figures of one run stay apart
proc ::luzcs::ripple::keep {name value} {
    variable kept
    variable prefix
    puts "$prefix$name = $value"
    dict set kept $name $value
}

# One mode at the corner: transistors and model over the same window where
# the mode runs the transistors, the model alone over it elsewhere, then the
# model's long run, all mid-code. Writes the mode's records into `keep`.
proc ::luzcs::ripple::run_mode {name corner temperature folder header params keep} {
    variable step_time
    variable stop
    variable long_stop
    variable long_every
    variable code
    variable fsel
    variable prefix
    variable period
    variable transistors
    use_mode $name
    variable kept [dict create]

    if {[string match $transistors $corner]} {
        foreach {run with_ripple} {with_ripple 1 without_ripple 0} {
            set record [file join $folder $prefix$run.dat]
            file delete $record
            ::luzcs::run_deck $folder $prefix$run [deck $header $::env(SIGNOFF_NETLIST) [corners $stop $with_ripple] $record]
            set tables($run) [::luzcs::read_table $record]
            file copy -force $record [file join $keep ${prefix}transistors_${corner}_$run.dat]
        }
        report "" [figures $tables(with_ripple) $tables(without_ripple) out $step_time $stop]
    }

    # The model over the same window
    foreach {run with_ripple} {with_ripple 1 without_ripple 0} {
        set record [file join $keep ${prefix}model_${corner}_$run.dat]
        ::luzcs::model::ripple $folder $params $code $temperature $stop [signal $with_ripple] $record 1 $fsel
        set models($run) [::luzcs::read_table $record]
    }
    report model_ [figures $models(with_ripple) $models(without_ripple) out $step_time $stop]

    # The model's long run
    set record [file join $keep ${prefix}model_${corner}_long.dat]
    ::luzcs::model::ripple $folder $params $code $temperature $long_stop [signal 1] $record $long_every $fsel
    set long [::luzcs::read_table $record]
    set middle [expr {$long_stop / 2.0}]
    set errors [average_error $long $middle $long_stop]
    foreach place {before end} {
        set finish [expr {$place eq "before" ? $middle : $long_stop}]
        set swing [peak_to_peak $long out [expr {$finish - 2 * $period}] $finish]
        keep long_ripple_${place}_mvpp [format %.3f [expr {$swing * 1e3}]]
        keep long_attenuation_${place}_db [format %.2f [attenuation_db $swing]]
        keep long_average_error_${place}_mv [format %.3f [expr {[dict get $errors error_$place] * 1e3}]]
    }
    keep long_settling_us [format %.3f [expr {[settling_time $long $middle $long_stop] * 1e6}]]
    return $kept
}

# Both modes at the corner, from one set of block runs for the model
proc ::luzcs::ripple::main {} {
    variable modes
    variable period
    ::luzcs::require_environment
    foreach key {SIGNOFF_CORNER SIGNOFF_TEMP} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            error "$key is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set temperature $::env(SIGNOFF_TEMP)
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]
    set keep [file join [pwd] build ripple]
    file mkdir $keep

    set params [::luzcs::model::parameters $folder $header $::env(SIGNOFF_NETLIST) \
        [::luzcs::model::temperatures $temperature]]
    set views [::luzcs::datasheet::views [::luzcs::read_file $::env(SIGNOFF_NETLIST)]]
    foreach name [dict keys $modes] {
        set kept [run_mode $name $corner $temperature $folder $header $params $keep]
        set fields [dict create run "signoff sim bench/ripple.toml ripple" corner $corner \
            fsel [dict get $modes $name fsel] period_ns [format %g [expr {$period * 1e9}]] \
            extracted [dict get $views extracted] schematic [dict get $views schematic]]
        ::luzcs::datasheet::write_record [file join $keep [dict get $modes $name prefix]figures_$corner.dat] \
            [dict merge $fields $kept]
    }
    use_mode slow
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::ripple::main message]} {
        puts stderr "ripple: $message"
        exit 1
    }
}
