# usage: tclsh scripts/test.tcl
# Unit tests of the measurement code, then the whole sign-off, then one count line.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

# unit tests
set unit [open [list | tclsh tests/all.tcl 2>@1] r]
set counted 0
while {[gets $unit line] >= 0} {
    puts $line
    if {[regexp {^(\d+) passed, (\d+) failed$} $line -> good bad]} {
        set counted 1
    }
}
if {[catch {close $unit}] || !$counted} {
    puts "unit tests: failed or printed no count"
    if {$counted} {
        incr passed $good
        incr failed $bad
    } else {
        incr failed
    }
} else {
    incr passed $good
    incr failed $bad
}

# sign-off counts as one case
if {[catch {exec tclsh scripts/signoff.tcl >@stdout 2>@stderr}]} {
    incr failed
} else {
    incr passed
}

puts "\ntotal: $passed passed, $failed failed"
exit [expr {$failed > 0}]
