# usage: tclsh scripts/signoff.tcl [CONFIG]
# Runs the whole sign-off, prints the open items, exits 0 on SIGNOFF PASS or OPEN.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config [expr {[llength $argv] ? [lindex $argv 0] : "signoff/mixer.toml"}]

file mkdir build
set log [open build/signoff.log w]
set verdict ""
set pipe [open [list | signoff run $config 2>@1] r]
while {[gets $pipe line] >= 0} {
    puts $line
    puts $log $line
    if {[regexp {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\M} $line -> word]} {
        set verdict $word
    }
}
set status [catch {close $pipe} message]
close $log

puts "\nopen items (signoff/pending):"
if {[file exists signoff/pending]} {
    set stream [open signoff/pending]
    puts -nonewline [read $stream]
    close $stream
} else {
    puts "  none listed"
}

# a run that printed no verdict counts as failed
switch -- $verdict {
    PASS - OPEN {
        if {$status} {
            puts "signoff: exited non-zero after SIGNOFF $verdict: $message"
            exit 1
        }
        puts "signoff: SIGNOFF $verdict"
        exit 0
    }
    "" {
        puts "signoff: no verdict line"
        exit 1
    }
    default {
        puts "signoff: SIGNOFF $verdict"
        exit 1
    }
}
