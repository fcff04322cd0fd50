# Runs every tests/*.test in one interpreter and prints "N passed, N failed"

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::cases [file join $here cases]
set ::scratch [file join $here .. build tests]
file mkdir $::scratch
source [file join $here .. trim trim.tcl]
source [file join $here records.tcl]

configure -verbose {e}
foreach path [lsort [glob -directory $here *.test]] {
    source $path
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
