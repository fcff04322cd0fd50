# Synthetic records
proc write_record {name header rows} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle " [join $header {  }]"
    foreach row $rows {
        puts $handle " [join $row {  }]"
    }
    close $handle
    return $path
}

proc log_sweep {start stop points_per_decade} {
    set frequencies {}
    set decades [expr {log10($stop / $start)}]
    set count [expr {int(round($decades * $points_per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$start * pow(10, $i / double($points_per_decade))}]
    }
    return $frequencies
}

# Complex numbers as {real imaginary}
proc complex_plus {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc complex_times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_over {a b} {
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    complex_times $a [list [expr {$br / $size}] [expr {-$bi / $size}]]
}
