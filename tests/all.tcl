set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    lappend broken "no test files in $here"
}

foreach file $files {
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $channel]
    set status [catch {close $channel}]
    puts -nonewline $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]
            || $status} {
        lappend broken "[file tail $file] did not run to its end"
        continue
    }

    # a skipped case did not run, so it counts as failed
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

foreach message $broken {
    puts $message
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
