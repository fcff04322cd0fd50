# LUZCS datasheet: records of the transistor-level plots and figures, one a plot and corner

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] fsel.tcl]

namespace eval ::luzcs::datasheet {
    variable folder build/datasheet
    variable corners {tt ss_cold ff_hot}
    variable passband 10e3
    variable ripple 2e6
    variable stopband {10e6 50e6}
    # Band of the stopband row, and the code of the wake-up plot, the slowest
    variable band {20e6 100e6}
    variable wake_code 0
    # IN of the mode plot, at DC and with 200 mVpp at 100 kHz as in the sleep
    # run. The tone's crest meets both FSEL edges, where the islands swing
    # furthest: FSEL falling returns them to VSS from there and FSEL rising
    # lets them go from there. Review runs at tt with the tone at 0, 72, 180
    # and 270 degrees at the edges moved OUT and the islands less.
    variable mode_input 1.2
    variable mode_tone {0.1 100e3 90}
    # Tones of the distortion plot, and the decks of rows thd and thd_fast
    # with the lines that carry their tone and the least settling before the
    # window (s)
    variable distortion_tones {20e3 50e3 100e3 150e3 200e3 300e3}
    variable distortion_decks {
        slow {distortion bench/thd.spice 100k 1e5 "tran 10n 50u 10u 10n" 10e-6
            "* four whole periods after 10 us of settling"}
        fast {distortion_fast bench/thd_fast.spice 200k 2e5 "tran 5n 320u 300u 5n" 300e-6
            "* four whole periods after 300 us of settling: the opened islands of C1"}
    }
}

# Bench decks

# A bench deck run outside signoff: the supplied models and cells after its
# title, its includes from the project root, each edit {old new} applied to
# exactly one line, and the extra lines ahead of .endc
proc ::luzcs::datasheet::deck {path header netlist edits extra} {
    set lines [split [string trimright [::luzcs::read_file $path]] \n]
    set root [pwd]
    set out [list [lindex $lines 0] $header ".include $netlist"]
    set used [dict create]
    set closed 0
    foreach line [lrange $lines 1 end] {
        foreach {old new} $edits {
            if {[string trim $line] eq $old} {
                set line $new
                dict incr used $old
            }
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> file]
                && [file pathtype $file] eq "relative"} {
            set line ".include [file join $root $file]"
        }
        if {[string equal -nocase [string trim $line] .endc]} {
            lappend out {*}$extra
            incr closed
        }
        lappend out $line
    }
    foreach {old new} $edits {
        if {![dict exists $used $old] || [dict get $used $old] != 1} {
            error "$path has not exactly one line '$old'"
        }
    }
    if {$closed != 1} {
        error "$path has not exactly one .endc"
    }
    return [join $out \n]
}

# Figures that a deck echoes as "name = number", the last of each name
proc ::luzcs::datasheet::printed {log names} {
    set text [::luzcs::read_file $log]
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S*)\\s*$" $text]
        if {[llength $found] == 0} {
            error "$log prints no $name"
        }
        set value [lindex $found end]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$log prints $name = '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Run a bench deck, with wrdata of the columns into a fresh record where
# there are any, and read back that record and the figures that the deck echoes
proc ::luzcs::datasheet::run_bench {name path edits columns names {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $::env(SIGNOFF_NETLIST)
    }
    set folder $::env(SIGNOFF_DIR)
    set record [file join $folder $name.dat]
    file delete $record
    set extra {}
    if {[llength $columns] > 0} {
        set extra [list "set wr_singlescale" "set wr_vecnames" "wrdata $record [join $columns { }]"]
    }
    set text [deck $path [::luzcs::read_file $::env(SIGNOFF_HEADER)] $netlist $edits $extra]
    set log [::luzcs::run_deck $folder $name $text]
    set table {}
    if {[llength $columns] > 0} {
        set table [::luzcs::read_table $record]
    }
    return [list $table [printed $log $names]]
}

# Cells of a netlist by view. Extraction names every instance X and a number,
# a schematic names them after its symbols.
proc ::luzcs::datasheet::views {text} {
    set names [dict create]
    foreach entry [::luzcs::netlist::owned_lines $text] {
        lassign $entry cell line
        set word [lindex [regexp -all -inline {\S+} $line] 0]
        if {$cell ne "" && [string match -nocase x* $word]} {
            dict lappend names $cell $word
        }
    }
    set extracted {}
    set schematic {}
    foreach cell [lsort [dict keys $names]] {
        set numbered 1
        foreach word [dict get $names $cell] {
            if {![regexp -nocase {^x[0-9]+$} $word]} {
                set numbered 0
            }
        }
        if {$numbered} {
            lappend extracted $cell
        } else {
            lappend schematic $cell
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        error "the netlist defines no cell with instances"
    }
    return [dict create extracted $extracted schematic $schematic]
}

# Measurements

proc ::luzcs::datasheet::decibels {ratio} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "'$ratio' has no level in dB"
    }
    return [expr {20 * log10($ratio)}]
}

# |H| of the ideal second-order low-pass with w0 at f0 and quality q, in dB
proc ::luzcs::datasheet::ideal_db {frequency f0 q} {
    foreach value [list $frequency $f0 $q] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ideal response needs positive frequency, f0 and q, got '$value'"
        }
    }
    set x [expr {$frequency / $f0}]
    return [expr {-10 * log10((1 - $x * $x) ** 2 + ($x / $q) ** 2)}]
}

# Largest |H| over |H| at the passband frequency, in dB
proc ::luzcs::datasheet::peaking_db {table frequency} {
    set highest 0
    foreach value [::luzcs::column $table magnitude] {
        if {$value > $highest} {
            set highest $value
        }
    }
    return [decibels [expr {$highest / [::luzcs::value_at $table magnitude $frequency]}]]
}

# Supply rejection referred to the input: the VDD-to-OUT gain over the
# Largest |H| in dB over a band of frequencies, from the points inside it
proc ::luzcs::datasheet::largest_db {table low high} {
    set largest ""
    foreach frequency [::luzcs::column $table frequency] value [::luzcs::column $table magnitude] {
        if {$frequency >= $low && $frequency <= $high && ($largest eq "" || $value > $largest)} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        error "the record holds no point between [format %g $low] and [format %g $high] Hz"
    }
    return [decibels $largest]
}

# IN-to-OUT gain at the same frequency, as a rejection in dB
proc ::luzcs::datasheet::input_referred_db {psrr_db gain} {
    if {![string is double -strict $psrr_db]} {
        error "supply rejection '$psrr_db' is not a number"
    }
    return [expr {$psrr_db + [decibels $gain]}]
}

# Records: "name = value" lines, then a header line of column names and the
# rows, or no header where a record holds figures only

proc ::luzcs::datasheet::write_record {path fields {table {}} {columns {}}} {
    set lines {}
    dict for {name value} $fields {
        lappend lines "$name = $value"
    }
    if {[llength $columns] > 0} {
        set data {}
        foreach {name source} $columns {
            lappend data [::luzcs::column $table $source]
        }
        lappend lines [join [dict keys $columns] " "]
        set count [llength [lindex $data 0]]
        for {set i 0} {$i < $count} {incr i} {
            lappend lines [join [lmap values $data {lindex $values $i}] " "]
        }
    }
    file mkdir [file dirname $path]
    ::luzcs::write_file $path [join $lines \n]
}

# The "name = value" lines of a record
proc ::luzcs::datasheet::read_fields {path names} {
    if {![file exists $path]} {
        error "record $path is missing"
    }
    set fields [dict create]
    foreach line [split [::luzcs::read_file $path] \n] {
        if {[regexp {^(\S+) = (.*)$} $line -> name value]} {
            dict set fields $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $fields $name]} {
            error "record $path has no $name"
        }
        set value [dict get $fields $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "record $path: $name = '$value' is not a number"
        }
    }
    return $fields
}

# What every record states about its run
proc ::luzcs::datasheet::run_fields {bench} {
    set views [views [::luzcs::read_file $::env(SIGNOFF_NETLIST)]]
    return [dict create \
        run "signoff sim bench/datasheet.toml $bench" \
        corner $::env(SIGNOFF_CORNER) \
        process $::env(SIGNOFF_PROCESS) \
        vdd $::env(SIGNOFF_VDD) \
        temp $::env(SIGNOFF_TEMP) \
        extracted [dict get $views extracted] \
        schematic [dict get $views schematic]]
}

proc ::luzcs::datasheet::record_path {plot} {
    variable folder
    return [file join $folder ${plot}_$::env(SIGNOFF_CORNER).dat]
}

# Benches

# Magnitude and phase from IN to OUT, 1 kHz to 100 MHz, on the ac bench of
# each mode, with the deviation from the ideal Butterworth that its passband
# row reads
proc ::luzcs::datasheet::response {{mode slow}} {
    variable stopband
    variable band
    set decks {slow {response bench/ac.spice} fast {response_fast bench/ac_fast.spice}}
    if {![dict exists $decks $mode]} {
        error "unknown mode '$mode'"
    }
    lassign [dict get $decks $mode] plot path
    lassign [run_bench $plot $path {"ac dec 200 1k 10meg" "ac dec 200 1k 100meg"} \
        {magnitude phase deviation} {f0_khz gain_db q passband_dev_db}] table figures
    set f0 [expr {[dict get $figures f0_khz] * 1e3}]
    set q [dict get $figures q]

    set figures [dict create f0_hz [format %.6g $f0] q [format %.5g $q] \
        gain_db [format %.4g [dict get $figures gain_db]] \
        passband_dev_db [format %.3f [dict get $figures passband_dev_db]]]
    foreach frequency $stopband {
        set label [format %.0fmhz [expr {$frequency / 1e6}]]
        dict set figures h_${label}_db \
            [format %.2f [decibels [::luzcs::value_at $table magnitude $frequency]]]
        dict set figures ideal_${label}_db [format %.2f [ideal_db $frequency $f0 $q]]
    }
    dict set figures stop_max_db [format %.2f [largest_db $table {*}$band]]
    write_record [record_path $plot] [dict merge [run_fields $plot] $figures] $table \
        {frequency frequency magnitude magnitude phase phase deviation deviation}
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

proc ::luzcs::datasheet::response_fast {} {
    response fast
}

# 100 mV input step, on the step bench of each mode
proc ::luzcs::datasheet::step {{mode slow}} {
    set decks {slow {step bench/step.spice} fast {step_fast bench/step_fast.spice}}
    if {![dict exists $decks $mode]} {
        error "unknown mode '$mode'"
    }
    lassign [dict get $decks $mode] plot path
    lassign [run_bench $plot $path {"save v(out)" "save v(out) v(src)"} {v(out) v(src)} \
        {overshoot_pct settling_us step_mv}] table figures
    set fields [dict merge [run_fields $plot] $figures]
    write_record [record_path $plot] $fields $table {time time out v(out) source v(src)}
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

proc ::luzcs::datasheet::step_fast {} {
    step fast
}

# Buffer loop gain, broken as in the loop bench
proc ::luzcs::datasheet::loop {} {
    lassign [run_bench loop bench/loop.spice {} {loop_db loop_deg} {pm_deg ugbw_mhz}] table figures
    set fields [dict merge [run_fields loop] $figures]
    write_record [record_path loop] $fields $table {frequency frequency gain_db loop_db phase_deg loop_deg}
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# Supply rejection at 2 MHz, also referred to the input, supply power and Q
proc ::luzcs::datasheet::supply {} {
    variable ripple
    lassign [run_bench supply_ac bench/ac.spice {} {magnitude} {f0_khz q}] response filter
    set supply [lindex [run_bench supply_psrr bench/psrr.spice {} {} {psrr_db}] 1]
    set power [lindex [run_bench supply_power bench/power.spice {} {} {power_uw}] 1]

    set gain [::luzcs::value_at $response magnitude $ripple]
    set figures [dict create \
        psrr_db [format %.2f [dict get $supply psrr_db]] \
        gain_2mhz_db [format %.2f [decibels $gain]] \
        psrr_input_db [format %.2f [input_referred_db [dict get $supply psrr_db] $gain]] \
        power_uw [format %.1f [dict get $power power_uw]] \
        q [format %.4f [dict get $filter q]] \
        f0_khz [format %.2f [dict get $filter f0_khz]]]
    write_record [record_path supply] [dict merge [run_fields supply] $figures]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# OUT after EN rises, from a power-up with EN at VSS, at the slowest code,
# on the deck of the wake bench; time from the edge
proc ::luzcs::datasheet::wake {} {
    variable wake_code
    set folder $::env(SIGNOFF_DIR)
    set record [file join $folder wake.dat]
    file delete $record
    ::luzcs::run_deck $folder wake [::luzcs::wake::deck [::luzcs::read_file $::env(SIGNOFF_HEADER)] \
        $::env(SIGNOFF_NETLIST) $wake_code $record]
    set table [::luzcs::read_table $record]
    set result [::luzcs::wake::settling $table]
    set edge $::luzcs::wake::edge
    set times [lmap time [::luzcs::column $table time] {expr {$time - $edge}}]
    set figures [dict create code $wake_code \
        wake_us [format %.2f [expr {[dict get $result wake] * 1e6}]] \
        out_v [format %.4f [dict get $result level]]]
    write_record [record_path wake] [dict merge [run_fields wake] $figures] \
        [dict create time $times out [::luzcs::column $table v(out)]] {time time out out}
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# Edits that move a THD deck's tone to another frequency. The window stays
# four whole periods of 1000 points each, as in the row decks, after the
# mode's settling or one period, whichever is longer. With FSEL at VDD the
# opened islands charge up through their holds for some 200 us, and at
# 200 kHz, tt, the second harmonic grows by 1.7 dB over its reading after
# 10 us, so that mode settles for 300 us. In review runs on the extracted
# leaves, doubling the settling moved THD at 20 kHz by less than 0.001 dB
# with FSEL at VSS (tt) and by 0.005 and 0.013 dB with FSEL at VDD (tt and
# ss_cold), and at 200 kHz by 0.007 dB (ss_cold).
proc ::luzcs::datasheet::tone_edits {mode frequency} {
    variable distortion_decks
    if {![dict exists $distortion_decks $mode]} {
        error "unknown mode '$mode'"
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "tone frequency '$frequency' is not a positive number"
    }
    lassign [dict get $distortion_decks $mode] plot path tone hertz tran settle comment
    set period [expr {1.0 / $frequency}]
    set step [format %.10g [expr {$period / 1000}]]
    set settle [expr {max($settle, $period)}]
    set stop [format %.10g [expr {$settle + 4 * $period}]]
    set settle [format %.10g $settle]
    set hertz_new [format %.10g $frequency]
    set rest [expr {[string first : $comment] < 0 ? "" : [string range $comment [string first : $comment] end]}]
    return [list \
        $comment "* four whole periods after [format %g [expr {$settle * 1e6}]] us of settling$rest" \
        "VIN src 0 sin(1.2 0.1 $tone)" "VIN src 0 sin(1.2 0.1 $hertz_new)" \
        $tran "tran $step $stop $settle $step" \
        "let in_phase = 2*mean(centred*cos(2*pi*$hertz*k*time_window))" \
        "let in_phase = 2*mean(centred*cos(2*pi*$hertz_new*k*time_window))" \
        "let quadrature = 2*mean(centred*sin(2*pi*$hertz*k*time_window))" \
        "let quadrature = 2*mean(centred*sin(2*pi*$hertz_new*k*time_window))"]
}

# THD of 200 mVpp at IN against the tone's frequency, mid-code, one run a
# tone on the deck of row thd or thd_fast
proc ::luzcs::datasheet::distortion {{mode slow}} {
    variable distortion_decks
    variable distortion_tones
    if {![dict exists $distortion_decks $mode]} {
        error "unknown mode '$mode'"
    }
    lassign [dict get $distortion_decks $mode] plot path
    if {![regexp -line {^\.param code=(\d+)\s*$} [::luzcs::read_file $path] -> code]} {
        error "$path sets no .param code"
    }
    set table [dict create frequency {} thd {} out {}]
    foreach frequency $distortion_tones {
        set label [format %gkhz [expr {$frequency / 1e3}]]
        set figures [lindex [run_bench ${plot}_$label $path [tone_edits $mode $frequency] {} {thd_db out_mvpp}] 1]
        dict lappend table frequency $frequency
        dict lappend table thd [format %.2f [dict get $figures thd_db]]
        dict lappend table out [format %.2f [dict get $figures out_mvpp]]
        puts "thd_${label}_db = [lindex [dict get $table thd] end]"
        puts "out_${label}_mvpp = [lindex [dict get $table out] end]"
    }
    # The tone edits hold IN's sine at 100 mV
    set fields [dict create fsel [expr {$mode eq "fast"}] code $code input_mvpp 200]
    write_record [record_path $plot] [dict merge [run_fields $plot] $fields] $table \
        {frequency frequency thd_db thd out_mvpp out}
}

proc ::luzcs::datasheet::distortion_fast {} {
    distortion fast
}

# Time from EN rising until the switches' gate CLOSE first falls through
# half the supply, as the timer runs out with FSEL at VDD. CLOSE must be high
# when EN rises.
proc ::luzcs::datasheet::opening {table} {
    set edge $::luzcs::fsel::wake
    set previous {}
    foreach time [::luzcs::column $table time] close [::luzcs::column $table $::luzcs::fsel::gate] \
            supply [::luzcs::column $table v(vdd)] {
        if {$time < $edge} {
            continue
        }
        set level [expr {$close - $supply / 2}]
        if {[llength $previous] == 0 && $level <= 0} {
            error [format "CLOSE sits at %.3f V when EN rises, not at VDD" $close]
        }
        if {$level <= 0} {
            lassign $previous before above
            return [expr {$before + ($time - $before) * $above / ($above - $level) - $edge}]
        }
        set previous [list $time $level]
    }
    error "CLOSE never falls after EN rises"
}

# With a tone at IN, OUT's largest departure (signed, in V) from its own path
# a whole number of periods later, over the period after `edge`, and the time
# from the edge until OUT last leaves a band of `band` about that path. The
# later path has settled in the new mode, so what is left is the edge's
# disturbance.
proc ::luzcs::datasheet::departure {table edge period band {periods 2}} {
    set times [::luzcs::column $table time]
    set outs [::luzcs::column $table v(out)]
    set shift [expr {$periods * $period}]
    if {[lindex $times end] < $edge + $period + $shift} {
        error [format "the record ends at %.4g s, before %.4g s, %d periods after the edge's period" \
            [lindex $times end] [expr {$edge + $period + $shift}] $periods]
    }
    set span_times {}
    set moves {}
    set later 1
    foreach time $times out $outs {
        if {$time <= $edge || $time > $edge + $period} {
            continue
        }
        set target [expr {$time + $shift}]
        while {[lindex $times $later] < $target} {
            incr later
        }
        set t0 [lindex $times [expr {$later - 1}]]
        set t1 [lindex $times $later]
        set v0 [lindex $outs [expr {$later - 1}]]
        lappend span_times $time
        lappend moves [expr {$out - $v0 - ([lindex $outs $later] - $v0) * ($target - $t0) / ($t1 - $t0)}]
    }
    if {[llength $moves] == 0} {
        error [format "the record holds no point in the period after %.4g s" $edge]
    }
    set largest 0.0
    foreach move $moves {
        if {abs($move) > abs($largest)} {
            set largest $move
        }
    }
    set entry [::luzcs::wake::band_entry $span_times $moves 0.0 $band $edge]
    return [dict create move $largest settle [expr {$entry eq "" ? 0.0 : $entry - $edge}]]
}

# FSEL falling and rising with the filter running, on the deck of the fsel
# bench at mid-code: IN at DC with each edge's move and settling as that bench
# reads them, then IN with a tone. Both give the timer's run and the islands'
# lowest voltage.
proc ::luzcs::datasheet::mode {} {
    variable mode_input
    variable mode_tone
    set folder $::env(SIGNOFF_DIR)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]
    set columns [list time time out v(out) fsel v(fsel) close $::luzcs::fsel::gate]
    foreach island $::luzcs::fsel::islands {
        regexp {([^.(]+)\)$} $island -> short
        lappend columns $short $island
    }
    set setting [dict create input_v $mode_input \
        fall_us [format %g [expr {$::luzcs::fsel::fall * 1e6}]] \
        rise_us [format %g [expr {$::luzcs::fsel::rise * 1e6}]]]

    foreach {plot tag tone} [list mode "" {} mode_tone _tone $mode_tone] {
        set record [file join $folder $plot.dat]
        file delete $record
        ::luzcs::run_deck $folder $plot [::luzcs::fsel::deck $header $::env(SIGNOFF_NETLIST) $mode_input \
            $record woken 32 $tone]
        set table [::luzcs::read_table $record]

        set figures [dict create]
        set recorded [dict create]
        set saved $columns
        if {$tag eq ""} {
            foreach result [::luzcs::fsel::edge_figures $table $mode_input] {
                set edge [dict get $result edge]
                dict set figures step_${edge}_mv [format %.3f [expr {[dict get $result move] * 1e3}]]
                dict set figures settle_${edge}_us [format %.3f [expr {[dict get $result settle] * 1e6}]]
                dict set recorded before_${edge}_v [format %.5f [dict get $result before]]
            }
        } else {
            lassign $tone amplitude frequency phase
            dict set recorded tone_phase_deg $phase
            dict set recorded tone_vpp [format %g [expr {2 * $amplitude}]]
            dict set recorded tone_khz [format %g [expr {$frequency / 1e3}]]
            foreach edge [::luzcs::fsel::edges] {
                set result [departure $table [dict get $edge time] [expr {1.0 / $frequency}] $::luzcs::fsel::band]
                set name [dict get $edge name]
                dict set figures step_${name}_tone_mv [format %.3f [expr {[dict get $result move] * 1e3}]]
                dict set figures settle_${name}_tone_us [format %.3f [expr {[dict get $result settle] * 1e6}]]
            }
            set saved [linsert $columns 4 in v(in)]
        }
        dict set figures timer${tag}_us [format %.2f [expr {[opening $table] * 1e6}]]
        set lowest [::luzcs::fsel::island_low $table]
        dict set figures island_low${tag}_v [format %.4f [dict get $lowest low]]

        write_record [record_path $plot] [dict merge [run_fields mode] $setting $recorded $figures \
            [dict create island_low$tag [dict get $lowest island]]] $table $saved
        dict for {name value} $figures {
            puts "$name = $value"
        }
        puts "lowest island[expr {$tag eq "" ? "" : " with the tone"}]: [dict get $lowest island]"
    }
}

# The supply records of the three corners as one text table
proc ::luzcs::datasheet::table {} {
    variable folder
    variable corners
    set rows {
        psrr_db "Supply rejection at 2 MHz, VDD to OUT (dB)"
        gain_2mhz_db "Gain IN to OUT at 2 MHz (dB)"
        psrr_input_db "Supply rejection at 2 MHz, referred to IN (dB)"
        power_uw "Supply power (uW)"
        q "Q, |H| at -90 degrees over |H| at 10 kHz"
        f0_khz "f0, -90 degrees IN to OUT (kHz)"
    }
    foreach corner $corners {
        dict set records $corner [read_fields [file join $folder supply_$corner.dat] [dict keys $rows]]
    }
    set first [dict get $records [lindex $corners 0]]
    set lines [list "LUZCS supply figures at mid-code, from [dict get $first run]" \
        "Extracted: [dict get $first extracted]. Schematic: [dict get $first schematic]." ""]
    lappend lines [format "%-50s %10s %10s %10s" Figure {*}$corners]
    foreach {name label} $rows {
        lappend lines [format "%-50s %10s %10s %10s" $label \
            {*}[lmap corner $corners {dict get $records $corner $name}]]
    }
    set path [file join $folder figures.txt]
    ::luzcs::write_file $path [join $lines \n]
    puts [join $lines \n]
}

proc ::luzcs::datasheet::main {arguments} {
    set commands {response response_fast step step_fast loop supply wake mode distortion distortion_fast table}
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni $commands} {
        error "usage: datasheet.tcl [join $commands |]"
    }
    set command [lindex $arguments 0]
    if {$command ne "table"} {
        ::luzcs::require_environment
        foreach key {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
            if {![info exists ::env($key)] || $::env($key) eq ""} {
                error "$key is not set"
            }
        }
    }
    $command
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::luzcs::datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
