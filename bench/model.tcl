# LUZCS model: block runs at the corner, the model's parameter file, and the model against the transistors

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::luzcs::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable codes {0 32 63}
    variable extra_temperatures {-40 27 125}
    variable frequency 500e3
    variable low_frequency 1e3
    variable ladder_steps 9
    variable mid_code 32
}

# Block runs

proc ::luzcs::model::deck_start {title header netlist {dac 0}} {
    variable root
    set text "* LUZCS model block run: $title\n$header\n.include $netlist\n"
    if {$dac} {
        append text ".include [file join $root spice luzcs_trimdac.spice]\n"
    }
    append text "VDD vdd 0 {vdd}\n"
    return $text
}

# PTAT reference as in the fixture, trim pins at mid-code through 1 kOhm
proc ::luzcs::model::mid_code_pins {} {
    variable mid_code
    set text "BIREF 0 iref I=10u*(temper+273.15)/300.15\n"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level [expr {($mid_code >> $bit) & 1 ? "vdd" : "0"}]
        append text "RTRIM$bit $level trim$bit 1k\n"
    }
    return $text
}

# One block run whose deck writes FOLDER/NAME.dat, read back as a table. A log
# in which ngspice reports an error is refused, since a failed analysis leaves
# the previous values in place for the lines after it.
proc ::luzcs::model::block_table {folder name deck args} {
    set record [file join $folder $name.dat]
    file delete $record
    set log [::luzcs::run_deck $folder $name [$deck {*}$args $record]]
    check_log $log [::luzcs::read_file $log]
    return [::luzcs::read_table $record]
}

proc ::luzcs::model::check_log {log text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error(:| on line)|simulation\(s\) aborted} $line]} {
            error "ngspice reported in $log: [string trim $line]"
        }
    }
}

proc ::luzcs::model::dac_deck {header netlist record} {
    set text [deck_start "DAC tails at every code" $header $netlist 1]
    append text "
* both OTAs as in the filter, inputs and outputs held at 1.2 V
VINP inp 0 1.2
VINN inn 0 1.2
VOUT1 out1 0 1.2
VOUT2 out2 0 1.2
XOTA1 vdd 0 inp inn out1 tail1 sfb1 luzcs_ota
VTAIL1 tail1 dac1 0
XOTA2 vdd 0 inp inn out2 tail2 sfb2 luzcs_ota
VTAIL2 tail2 dac2 0

* reference and trim pins as in the fixture, the buffer's bias output parked
BIREF 0 iref I=10u*(temper+273.15)/300.15
"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        append text "ETRIM$bit drive$bit 0 vdd 0 0\nRTRIM$bit drive$bit trim$bit 1k\n"
    }
    append text "VIBUF ibuf 0 0.8\n"
    append text "XDAC vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 dac1 dac2 sfb1 sfb2 ibuf vdd enb luzcs_trimdac\n"

    set control [list "echo \"code tail1 tail2\" > $record" "let code = 0" "while code < 64"]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend control "  let level = floor(code/[expr {1 << $bit}]) - 2*floor(code/[expr {2 << $bit}])" \
            "  alter etrim$bit gain = \$&level"
    }
    lappend control "  op" "  let first = i(vtail1)" "  let second = i(vtail2)" \
        "  echo \"\$&code \$&first \$&second\" >> $record" "  destroy all" "  let code = code + 1" "end"
    append text ".control\n[join $control \n]\n.endc\n.end\n"
    return $text
}

# The DAC record's tails as one {code tail1 tail2} a code, from 0 to 63
proc ::luzcs::model::dac_tails {table} {
    set codes [::luzcs::column $table code]
    set first [::luzcs::column $table tail1]
    set second [::luzcs::column $table tail2]
    if {[llength $codes] != 64} {
        error "DAC record holds [llength $codes] codes, not 64"
    }
    set tails {}
    set expected 0
    foreach code $codes one $first two $second {
        if {$code != $expected} {
            error "DAC record holds code $code where code $expected belongs"
        }
        if {$one <= 0 || $two <= 0} {
            error "DAC tail currents $one and $two A at code $code are not both positive"
        }
        lappend tails [list $expected $one $two]
        incr expected
    }
    return $tails
}

# Tail currents for the OTA runs, spaced geometrically from 0.9 times the
# least tail to 1.1 times the largest
proc ::luzcs::model::tail_ladder {tails steps} {
    if {$steps < 2} {
        error "the ladder needs at least two steps"
    }
    set currents {}
    foreach entry $tails {
        lappend currents {*}[lrange $entry 1 2]
    }
    set currents [lsort -real $currents]
    set low [expr {0.9 * [lindex $currents 0]}]
    set high [expr {1.1 * [lindex $currents end]}]
    set ladder {}
    for {set i 0} {$i < $steps} {incr i} {
        lappend ladder [format %.6g [expr {$low * pow($high / $low, double($i) / ($steps - 1))}]]
    }
    return $ladder
}

# Each OTA with a bench tail and its follower bias from the DAC, inputs and
# output held at 1.2 V. Each drive and frequency has its own run, and its plot
# is dropped once read. The tail's bias source also drives it with AC.
proc ::luzcs::model::ota_deck {header netlist currents record} {
    variable frequency
    variable low_frequency
    set text [deck_start "OTA rows" $header $netlist 1]
    foreach ota {1 2} {
        append text "
VINP$ota inp$ota 0 1.2 ac 0
VINN$ota inn$ota 0 1.2 ac 0
VOUT$ota out$ota 0 1.2 ac 0
XOTA$ota vdd 0 inp$ota inn$ota out$ota tail$ota sfb$ota luzcs_ota
ITAIL$ota tail$ota 0 [lindex $currents 0] ac 0
"
    }
    append text "\n* follower bias from the DAC, its tails and the buffer's bias parked\n"
    append text [mid_code_pins]
    append text "VTAILS tails 0 0.4\nVIBUF ibuf 0 0.8\n"
    append text "XDAC vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 tails tails sfb1 sfb2 ibuf vdd enb luzcs_trimdac\n"

    set columns {current}
    foreach ota {1 2} {
        foreach name {gm forward_real forward_imaginary go cout cinp cinn couple tail_forward_real
                tail_forward_imaginary tail_back_real tail_back_imaginary impedance_real impedance_imaginary} {
            lappend columns $name$ota
        }
    }

    # driven source, frequency, then each figure's name and expression, where
    # @ stands for the OTA and W for the angular frequency. ITAIL sinks its AC
    # current from the tail, so the tail's impedance is less its voltage.
    set sources {inp vinp inn vinn out vout tail itail}
    set runs [list \
        inp $low_frequency {gm {real(i(vout@))}} \
        inp $frequency {forward_real {real(i(vout@))} forward_imaginary {imag(i(vout@))}
            cinp {-imag(i(vinp@))/W} couple {imag(i(vinn@))/W}
            tail_forward_real {real(v(tail@))} tail_forward_imaginary {imag(v(tail@))}} \
        inn $frequency {cinn {-imag(i(vinn@))/W}} \
        out $low_frequency {go {-real(i(vout@))}} \
        out $frequency {cout {-imag(i(vout@))/W} tail_back_real {real(v(tail@))}
            tail_back_imaginary {imag(v(tail@))}} \
        tail $frequency {impedance_real {-real(v(tail@))} impedance_imaginary {-imag(v(tail@))}}]

    set control [list "echo \"[join $columns { }]\" > $record" "foreach current [join $currents { }]"]
    foreach ota {1 2} {
        lappend control "  alter itail$ota dc = \$current"
    }
    set driven ""
    foreach {drive at figures} $runs {
        if {$drive ne $driven} {
            foreach ota {1 2} {
                if {$driven ne ""} {
                    lappend control "  alter [dict get $sources $driven]$ota acmag = 0"
                }
                lappend control "  alter [dict get $sources $drive]$ota acmag = 1"
            }
            set driven $drive
        }
        lappend control "  ac lin 1 $at $at"
        foreach {name expression} $figures {
            foreach ota {1 2} {
                set formula [string map [list @ $ota W "(2*pi*$at)"] $expression]
                lappend control "  let value = $formula" "  set $name$ota = \"\$&value\""
            }
        }
        lappend control "  destroy all"
    }
    foreach ota {1 2} {
        lappend control "  alter [dict get $sources $driven]$ota acmag = 0"
    }
    set values {$current}
    foreach column [lrange $columns 1 end] {
        lappend values "\$$column"
    }
    lappend control "  echo \"[join $values { }]\" >> $record" "end"
    append text ".control\n[join $control \n]\n.endc\n.end\n"
    return $text
}

# The tail as the model takes it, from one row's figures at the angular
# frequency w. The pair's sources pull it towards the inputs' mean through gs,
# tail_node holds it to ground and tail_return couples it to the output. The
# tail's admittance 1/Z gives gs and the two capacitances' sum, and the tail's
# voltage with the output driven is the return's current through Z.
proc ::luzcs::model::tail_figures {row w} {
    # ngspice prints a whole value without a point, and Tcl would divide
    # such values as integers
    foreach name {impedance_real impedance_imaginary tail_back_real tail_back_imaginary} {
        set $name [expr {double([dict get $row $name])}]
    }
    set size [expr {$impedance_real ** 2 + $impedance_imaginary ** 2}]
    if {$size == 0} {
        error "the tail's impedance is zero"
    }
    set gs [expr {$impedance_real / $size}]
    set total [expr {-$impedance_imaginary / $size / $w}]
    set returned [expr {$tail_back_imaginary * $gs / $w + $tail_back_real * $total}]
    return [dict create gs $gs tail_return $returned tail_node [expr {$total - $returned}]]
}

# Rows of one OTA from the OTA record, one dict a tail current with its gm,
# wp, go, gs, the capacitances cout, cinp and cinn to ground and the held pins,
# the gate coupling from + input to - input, and the tail's capacitances. wp
# comes from the phase of the output current less the return's, and cout is
# the output's capacitance besides the return, which the model holds apart.
proc ::luzcs::model::ota_rows {table ota currents} {
    variable frequency
    set w [expr {2 * acos(-1) * $frequency}]
    set measured [::luzcs::column $table current]
    if {[llength $measured] != [llength $currents]} {
        error "OTA record holds [llength $measured] tail currents, not [llength $currents]"
    }
    set names {gm forward_real forward_imaginary go cout cinp cinn couple tail_forward_real tail_forward_imaginary
        tail_back_real tail_back_imaginary impedance_real impedance_imaginary}
    foreach name $names {
        set $name [::luzcs::column $table $name$ota]
    }
    set rows {}
    for {set i 0} {$i < [llength $currents]} {incr i} {
        set current [lindex $currents $i]
        if {abs([lindex $measured $i] / $current - 1) > 1e-6} {
            error "OTA record row [expr {$i + 1}] is at [lindex $measured $i] A, not $current A"
        }
        set row [dict create current $current]
        foreach name $names {
            dict set row $name [lindex [set $name] $i]
        }
        if {[dict get $row gm] <= 0} {
            error "OTA$ota gm [dict get $row gm] S at $current A is not a positive transconductance"
        }
        foreach name {go cout cinp cinn couple} {
            if {[dict get $row $name] <= 0} {
                error "OTA$ota $name [dict get $row $name] at $current A is not positive"
            }
        }
        set row [dict merge $row [tail_figures $row $w]]
        foreach name {gs tail_node} {
            if {[dict get $row $name] <= 0} {
                error "OTA$ota $name [dict get $row $name] at $current A is not positive"
            }
        }
        if {[dict get $row tail_return] < 0} {
            error "OTA$ota tail_return [dict get $row tail_return] F at $current A is negative"
        }

        # the output current less the return's, jw tail_return v(tail)
        set returned [dict get $row tail_return]
        set real [expr {[dict get $row forward_real] + $w * $returned * [dict get $row tail_forward_imaginary]}]
        set imaginary [expr {[dict get $row forward_imaginary] - $w * $returned * [dict get $row tail_forward_real]}]
        dict set row wp [::luzcs::wp_from_phase $w [expr {atan2($imaginary, $real) * 180 / acos(-1)}]]

        # The rest of the output's capacitance can come out a few fF below zero
        # (-2.8 to -3.8 fF on the schematic at tt), which the node's sum absorbs
        dict set row cout [expr {[dict get $row cout] - $returned * (1 - [dict get $row tail_back_real])}]
        lappend rows $row
    }
    return $rows
}

# A figure of the OTA rows at a tail current, linear in log current between rows
proc ::luzcs::model::row_value {rows key current} {
    set first [lindex $rows 0]
    if {$current == [dict get $first current]} {
        return [dict get $first $key]
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set low [lindex $rows [expr {$i - 1}]]
        set high [lindex $rows $i]
        set low_current [dict get $low current]
        set high_current [dict get $high current]
        if {$current >= $low_current && $current <= $high_current} {
            set share [expr {log($current / $low_current) / log($high_current / $low_current)}]
            return [expr {[dict get $low $key] + $share * ([dict get $high $key] - [dict get $low $key])}]
        }
    }
    error "tail current $current A lies outside the OTA rows"
}

# The capacitor cell with FSEL at VSS (fsel 0) or at VDD (fsel 1). Its holds
# and its wake-up timer take their gates from IREF, so the DAC sets IREF as in
# the filter, with its outputs parked.
proc ::luzcs::model::caps_cell {fsel} {
    if {$fsel ni {0 1}} {
        error "FSEL '$fsel' is not 0 or 1"
    }
    set text "VFSEL fsel 0 [expr {$fsel ? {{vdd}} : 0}]\nXCAPS c1 c2 0 vdd fsel iref bp luzcs_caps\n\n"
    append text [mid_code_pins]
    append text "VTAILS tails 0 0.4\nVFOLLOWERS followers 0 0.6\nVIBUF ibuf 0 0.8\n"
    append text "XDAC vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 tails tails followers followers ibuf vdd enb luzcs_trimdac\n"
    return $text
}

proc ::luzcs::model::caps_deck {header netlist fsel record} {
    variable frequency
    set cell [caps_cell $fsel]
    set text [deck_start "capacitor cell, FSEL at $fsel" $header $netlist 1]
    append text "VC1 c1 0 1.2 ac 1\nVC2 c2 0 1.2 ac 1\n$cell"
    set control [list "ac lin 1 $frequency $frequency" \
        "let first = -imag(i(vc1))/(2*pi*$frequency)" \
        "let second = -imag(i(vc2))/(2*pi*$frequency)" \
        "echo \"c1 c2\" > $record" \
        "echo \"\$&first \$&second\" >> $record"]
    append text ".control\n[join $control \n]\n.endc\n.end\n"
    return $text
}

proc ::luzcs::model::caps_figures {table} {
    set figures [dict create]
    foreach name {c1 c2} {
        set values [::luzcs::column $table $name]
        if {[llength $values] != 1} {
            error "capacitor record holds [llength $values] rows, not one"
        }
        if {[lindex $values 0] <= 0} {
            error "capacitor $name of [lindex $values 0] F is not positive"
        }
        dict set figures $name [lindex $values 0]
    }
    return $figures
}

# The buffer in unity gain with the fixture's load, biased by the DAC
proc ::luzcs::model::buffer_deck {header netlist record} {
    variable frequency
    set text [deck_start "buffer" $header $netlist 1]
    append text "VIN in 0 1.2 ac 1\nXBUF vdd 0 in out out ibuf vdd enb luzcs_buffer\nCLOAD out 0 5p\nRLOAD out 0 100k\n\n"
    append text [mid_code_pins]
    append text "VTAILS tails 0 0.4\nVFOLLOWERS followers 0 0.6\n"
    append text "XDAC vdd 0 iref trim5 trim4 trim3 trim2 trim1 trim0 tails tails followers followers ibuf vdd enb luzcs_trimdac\n"
    set control [list "ac lin 1 $frequency $frequency" \
        "let phase = 180/pi*cph(v(out))" \
        "let gain = mag(v(out))" \
        "let cin = -imag(i(vin))/(2*pi*$frequency)" \
        "echo \"phase gain cin\" > $record" \
        "echo \"\$&phase \$&gain \$&cin\" >> $record"]
    append text ".control\n[join $control \n]\n.endc\n.end\n"
    return $text
}

# Bandwidth of the one pole with the buffer's closed-loop phase at the tone,
# and its input capacitance
proc ::luzcs::model::buffer_figures {table} {
    variable frequency
    foreach name {phase gain cin} {
        set values [::luzcs::column $table $name]
        if {[llength $values] != 1} {
            error "buffer record holds [llength $values] rows, not one"
        }
        set $name [lindex $values 0]
    }
    if {abs($gain - 1) > 0.1} {
        error "buffer closed-loop gain $gain at the tone is not unity"
    }
    if {$cin <= 0} {
        error "buffer input capacitance $cin F is not positive"
    }
    set bandwidth [::luzcs::wp_from_phase [expr {2 * acos(-1) * $frequency}] $phase]
    return [dict create bandwidth $bandwidth cin $cin]
}

# The top cell's devices on OTA1's input INF and on BP, the island under the
# pole's switched part (the pole's resistor, its capacitors and the wiring
# loads), with their nets named for a block run
proc ::luzcs::model::pole_lines {text} {
    set names {IN in INF inf BP bp VSS 0}
    set lines {}
    set found 0
    foreach entry [::luzcs::netlist::owned_lines $text] {
        lassign $entry cell line
        regsub {\s\$.*} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {$cell ne "luzcs_lpf" || [llength $words] < 3} {
            continue
        }
        # OTA1 itself comes in as its measured input capacitance
        if {[string match -nocase luzcs_* [::luzcs::netlist::callee $line]]} {
            continue
        }
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nets $word
        }
        # the last bare word is the model or subcircuit, or a capacitor's value
        set nets [lrange $nets 0 end-1]
        if {"INF" ni [string toupper $nets] && "BP" ni [string toupper $nets]} {
            continue
        }
        set mapped [list [lindex $words 0]]
        foreach word [lrange $words 1 end] {
            set key [string toupper $word]
            if {[dict exists $names $key]} {
                lappend mapped [dict get $names $key]
            } elseif {[regexp {^[A-Za-z]\w*$} $word] && $word in $nets} {
                error "input pole line joins net $word, not IN, INF, BP or VSS: $line"
            } else {
                lappend mapped $word
            }
        }
        lappend lines [join $mapped " "]
        if {[regexp -nocase {^x} [lindex $words 0]] && [regexp -nocase {res_} $line]} {
            set found 1
        }
    }
    if {[llength $lines] > 0 && !$found} {
        error "INF carries no resistor from IN in the top cell"
    }
    return $lines
}

# OTA1's input behind the pole, with OTA1's + input as a capacitor and BP on
# the capacitor cell's switch, which FSEL at VDD opens
proc ::luzcs::model::pole_deck {header netlist lines cin fsel record} {
    variable frequency
    set cell [caps_cell $fsel]
    set text [deck_start "input pole, FSEL at $fsel" $header $netlist 1]
    append text "VIN in 0 1.2 ac 1\n[join $lines \n]\nCINP inf 0 $cin\nVC1 c1 0 1.2\nVC2 c2 0 1.2\n$cell"
    set control [list "ac lin 1 $frequency $frequency" \
        "let phase = 180/pi*cph(v(inf))" \
        "let gain = mag(v(inf))" \
        "echo \"phase gain\" > $record" \
        "echo \"\$&phase \$&gain\" >> $record"]
    append text ".control\n[join $control \n]\n.endc\n.end\n"
    return $text
}

# The pole's bandwidth in rad/s from its phase at the tone
proc ::luzcs::model::pole_figures {table} {
    variable frequency
    foreach name {phase gain} {
        set values [::luzcs::column $table $name]
        if {[llength $values] != 1} {
            error "input pole record holds [llength $values] rows, not one"
        }
        set $name [lindex $values 0]
    }
    if {abs($gain - 1) > 0.1} {
        error "input pole gain $gain at the tone is not near one"
    }
    return [::luzcs::wp_from_phase [expr {2 * acos(-1) * $frequency}] $phase]
}

# Top-level wire loads on V1 and VO from the top cell's text
proc ::luzcs::model::wire_loads {text} {
    set wanted {CWV1 V1 CWVO VO}
    set loads [dict create]
    foreach entry [::luzcs::netlist::owned_lines $text] {
        lassign $entry cell line
        set words [regexp -all -inline {\S+} $line]
        if {$cell ne "luzcs_lpf" || [llength $words] == 0} {
            continue
        }
        set name [string toupper [lindex $words 0]]
        if {![dict exists $wanted $name]} {
            continue
        }
        set net [dict get $wanted $name]
        if {[llength $words] < 4} {
            error "wire load $name has no value: $line"
        }
        set nets [string toupper [lrange $words 1 2]]
        if {$net ni $nets || "VSS" ni $nets} {
            error "wire load $name does not join $net to VSS: $line"
        }
        dict set loads $net [::luzcs::netlist::number [lindex $words 3]]
    }
    foreach {name net} $wanted {
        if {![dict exists $loads $net]} {
            error "luzcs_lpf has no wire load $name on $net"
        }
    }
    return $loads
}

# Capacitance at V1 and VO besides C1 and C2, part by part. OTA2's output and
# - input are both VO, and so is OTA1's - input. Each input was measured with the
# other input held, so its gate coupling is taken off here and given to the
# model as a capacitor between the two nets: IN to VO for OTA1, V1 to VO for OTA2.
proc ::luzcs::model::node_parts {ota1 ota2 buffer wiring} {
    set inp2 [expr {[dict get $ota2 cinp] - [dict get $ota2 couple]}]
    set inn2 [expr {[dict get $ota2 cinn] - [dict get $ota2 couple]}]
    set inn1 [expr {[dict get $ota1 cinn] - [dict get $ota1 couple]}]
    foreach value [list $inp2 $inn2 $inn1] {
        if {$value < 0} {
            error "an input's gate coupling exceeds its capacitance"
        }
    }
    return [dict create \
        node1 [list "OTA1 output" [dict get $ota1 cout] "OTA2 + input" $inp2 wiring [dict get $wiring V1]] \
        node2 [list "OTA2 output" [dict get $ota2 cout] "OTA2 - input" $inn2 "OTA1 - input" $inn1 \
            "buffer input" [dict get $buffer cin] wiring [dict get $wiring VO]]]
}

proc ::luzcs::model::node_sums {ota1 ota2 buffer wiring} {
    set sums [dict create]
    dict for {node parts} [node_parts $ota1 $ota2 $buffer $wiring] {
        set sum 0.0
        foreach {part value} $parts {
            set sum [expr {$sum + $value}]
        }
        if {$sum <= 0} {
            error "the capacitance at $node besides C1 and C2 sums to $sum F, not positive"
        }
        dict set sums $node $sum
    }
    return $sums
}

# One temperature block of the parameter file
proc ::luzcs::model::block_text {temperature figures tails rows1 rows2} {
    set lines [list [format "temperature %g" $temperature]]
    foreach key {c1 c2 input c1_fast c2_fast input_fast node1 node2 buffer couple1 couple2
            tail_node1 tail_node2 tail_return1 tail_return2} {
        if {![dict exists $figures $key]} {
            error "no $key figure at $temperature C"
        }
        lappend lines [format "%s %.6g" $key [dict get $figures $key]]
    }
    foreach entry $tails {
        lappend lines [format "tail %d %.6g %.6g" {*}$entry]
    }
    foreach ota {1 2} rows [list $rows1 $rows2] {
        set currents {}
        foreach entry $tails {
            lappend currents [lindex $entry $ota]
        }
        set currents [lsort -real $currents]
        if {[llength $rows] < 2 || [dict get [lindex $rows 0] current] > [lindex $currents 0]
                || [dict get [lindex $rows end] current] < [lindex $currents end]} {
            error "OTA$ota rows do not span its tail currents at $temperature C"
        }
        set previous 0
        foreach row $rows {
            if {[dict get $row current] <= $previous} {
                error "OTA$ota rows do not rise in tail current at $temperature C"
            }
            set previous [dict get $row current]
            lappend lines [format "ota%d %.6g %.6g %.6g %.6g %.6g" $ota [dict get $row current] \
                [dict get $row gm] [dict get $row wp] [dict get $row go] [dict get $row gs]]
        }
    }
    return [join $lines \n]
}

# Every block run at each temperature, with the process and supply of HEADER,
# the header's text. Writes FOLDER/model.params and returns its path.
proc ::luzcs::model::parameters {folder header netlist temperatures} {
    variable root
    variable ladder_steps
    variable mid_code

    set previous ""
    foreach temperature $temperatures {
        if {![string is double -strict $temperature]} {
            error "temperature '$temperature' is not a number"
        }
        if {$previous ne "" && $temperature <= $previous} {
            error "temperatures must rise, got $previous then $temperature"
        }
        set previous $temperature
    }
    if {[llength $temperatures] == 0} {
        error "no temperatures"
    }
    set top [::luzcs::read_file [file join $root spice luzcs_lpf.spice]]
    set wiring [wire_loads $top]
    set pole [pole_lines $top]

    set blocks {}
    foreach temperature $temperatures {
        set text [::luzcs::point_header $header $temperature]
        set tag [string map {- m . p} $temperature]

        set tails [dac_tails [block_table $folder dac_$tag dac_deck $text $netlist]]
        set currents [tail_ladder $tails $ladder_steps]
        set table [block_table $folder ota_$tag ota_deck $text $netlist $currents]
        set rows1 [ota_rows $table 1 $currents]
        set rows2 [ota_rows $table 2 $currents]
        set figures [caps_figures [block_table $folder caps_$tag caps_deck $text $netlist 0]]
        dict for {name value} [caps_figures [block_table $folder caps_fast_$tag caps_deck $text $netlist 1]] {
            dict set figures ${name}_fast $value
        }
        set buffer [buffer_figures [block_table $folder buffer_$tag buffer_deck $text $netlist]]

        # OTA capacitances at each OTA's mid-code tail
        lassign [lindex $tails $mid_code] code tail1 tail2
        foreach ota {1 2} tail [list $tail1 $tail2] {
            set capacitances$ota [dict create]
            foreach key {cout cinp cinn couple tail_node tail_return} {
                dict set capacitances$ota $key [row_value [set rows$ota] $key $tail]
            }
            dict set figures tail_node$ota [dict get [set capacitances$ota] tail_node]
            dict set figures tail_return$ota [dict get [set capacitances$ota] tail_return]
        }
        set figures [dict merge $figures [node_sums $capacitances1 $capacitances2 $buffer $wiring]]
        dict set figures couple1 [dict get $capacitances1 couple]
        dict set figures couple2 [dict get $capacitances2 couple]
        dict set figures buffer [dict get $buffer bandwidth]

        set notes {}
        dict for {node parts} [node_parts $capacitances1 $capacitances2 $buffer $wiring] {
            set terms {}
            foreach {part value} $parts {
                lappend terms [format "%s %.2f fF" $part [expr {$value * 1e15}]]
            }
            lappend notes "# $node at [format %g $temperature] C, [join $terms {, }]"
        }
        foreach ota {1 2} {
            lappend notes [format "# OTA%d tail at %g C, %.2f fF to ground and %.2f fF to its output" $ota \
                $temperature [expr {[dict get [set capacitances$ota] tail_node] * 1e15}] \
                [expr {[dict get [set capacitances$ota] tail_return] * 1e15}]]
        }
        # no lines on INF means no pole
        dict set figures input 0
        dict set figures input_fast 0
        if {[llength $pole] > 0} {
            dict set figures input [pole_figures [block_table $folder pole_$tag pole_deck $text $netlist \
                $pole [dict get $capacitances1 cinp] 0]]
            dict set figures input_fast [pole_figures [block_table $folder pole_fast_$tag pole_deck $text \
                $netlist $pole [dict get $capacitances1 cinp] 1]]
            lappend notes [format "# input pole at %g C, %.3f MHz with FSEL at VSS, %.3f MHz at VDD" \
                $temperature [expr {[dict get $figures input] / (2e6 * acos(-1))}] \
                [expr {[dict get $figures input_fast] / (2e6 * acos(-1))}]]
        }

        lappend blocks "[join $notes \n]\n[block_text $temperature $figures $tails $rows1 $rows2]"
    }

    set path [file join $folder model.params]
    ::luzcs::write_file $path "# LUZCS model parameters from block runs\n\n[join $blocks \n\n]"
    return $path
}

# Model against transistors

proc ::luzcs::model::error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || $value <= 0} {
            error "f0 must be a positive number, got '$value'"
        }
    }
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}

# Of {code model transistors} entries, the one with the largest error in
# magnitude, as {code error}. A tie keeps the first.
proc ::luzcs::model::worst_error {entries} {
    if {[llength $entries] == 0} {
        error "no codes to compare"
    }
    set worst {}
    foreach entry $entries {
        lassign $entry code model transistors
        set error [error_pct $model $transistors]
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst [list $code $error]
        }
    }
    return $worst
}

proc ::luzcs::model::temperatures {corner} {
    variable extra_temperatures
    if {![string is double -strict $corner]} {
        error "corner temperature '$corner' is not a number"
    }
    return [lsort -real -unique [concat [list $corner] $extra_temperatures]]
}

proc ::luzcs::model::main {} {
    variable root
    variable codes
    variable mid_code
    ::luzcs::require_environment
    if {![info exists ::env(SIGNOFF_TEMP)] || $::env(SIGNOFF_TEMP) eq ""} {
        error "SIGNOFF_TEMP is not set"
    }
    set script [file join $root model model.tcl]
    if {![file exists $script]} {
        error "the model's script $script is missing"
    }
    uplevel #0 [list source $script]

    set folder $::env(SIGNOFF_DIR)
    set temperature $::env(SIGNOFF_TEMP)
    set header [::luzcs::read_file $::env(SIGNOFF_HEADER)]
    set params [parameters $folder $header $::env(SIGNOFF_NETLIST) [temperatures $temperature]]

    set entries {}
    foreach code $codes {
        set model [f0 $folder $params $code $temperature]
        set transistors [::luzcs::measure_f0 $folder $header $code]
        dict set results $code [dict create model $model transistors $transistors]
        lappend entries [list $code [dict get $model phasor_hz] $transistors]
    }
    lassign [worst_error $entries] worst_code worst

    # Fast mode, FSEL at VDD
    set entries {}
    foreach code $codes {
        set model [dict get [phasor $folder $params $code $temperature 1] phasor_hz]
        set transistors [::luzcs::mode_f0 $folder $header $code 1]
        dict set fast $code [dict create model $model transistors $transistors]
        lappend entries [list $code $model $transistors]
    }
    lassign [worst_error $entries] fast_code fast_worst

    set mid [dict get $results $mid_code model]
    puts "parameters: $params"
    puts [format "model_f0_khz = %.3f" [expr {[dict get $mid phasor_hz] / 1e3}]]
    puts [format "model_tone_khz = %.3f" [expr {[dict get $mid tone_hz] / 1e3}]]
    puts [format "model_mid_khz = %.3f" [expr {[dict get $mid phasor_hz] / 1e3}]]
    puts [format "model_q = %.4f" [dict get $mid q]]
    puts [format "f0_khz = %.3f" [expr {[dict get $results $mid_code transistors] / 1e3}]]
    foreach code {0 63} {
        puts [format "model_code%d_khz = %.3f" $code [expr {[dict get $results $code model phasor_hz] / 1e3}]]
    }
    foreach code {0 63} {
        puts [format "f0_code%d_khz = %.3f" $code [expr {[dict get $results $code transistors] / 1e3}]]
    }
    puts [format "f0_error_pct = %.3f" $worst]
    puts "f0_error_code = $worst_code"
    foreach code $codes {
        puts [format "model_fast_code%d_khz = %.3f" $code [expr {[dict get $fast $code model] / 1e3}]]
        puts [format "f0_fast_code%d_khz = %.3f" $code [expr {[dict get $fast $code transistors] / 1e3}]]
    }
    puts [format "model_fast_pct = %.3f" $fast_worst]
    puts "model_fast_code = $fast_code"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ::luzcs::model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
