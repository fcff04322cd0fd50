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
