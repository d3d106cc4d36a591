# usage: tclsh scripts/signoff.tcl [CONFIG...]
# Runs the whole sign-off of each configuration (by default every one in signoff/),
# keeps each log as build/signoff_NAME.log and its CPU and wall time as build/signoff_NAME.time,
# prints the open items, and exits 0 only when every
# configuration ends in SIGNOFF PASS or OPEN.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts configs.tcl]
if {[llength $argv]} {
    set configs $argv
} elseif {[catch {signoff_configs $root} configs]} {
    puts "signoff: $configs"
    exit 1
}

proc run_config {config} {
    set name [file rootname [file tail $config]]
    file delete build/signoff_$name.time
    set log [open build/signoff_$name.log w]
    set verdict ""
    set timed "TIMEFORMAT='signoff-time cpu %U %S wall %R'; time signoff run $config"
    set pipe [open [list | bash -c $timed 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^signoff-time cpu ([0-9.]+) ([0-9.]+) wall ([0-9.]+)$} $line -> user system wall]} {
            set stream [open build/signoff_$name.time w]
            puts $stream [format "cpu_minutes %.1f\nwall_minutes %.1f" [expr {($user + $system) / 60.0}] [expr {$wall / 60.0}]]
            close $stream
            continue
        }
        puts $line
        puts $log $line
        if {[regexp {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\M} $line -> word]} {
            set verdict $word
        }
    }
    set status [catch {close $pipe} message]
    close $log

    # a run that printed no verdict counts as failed
    switch -- $verdict {
        PASS - OPEN {
            if {$status} {
                return "exited non-zero after SIGNOFF $verdict: $message"
            }
            return ""
        }
        "" {
            return "no verdict line"
        }
        default {
            return "SIGNOFF $verdict"
        }
    }
}

file mkdir build
set failures {}
set verdicts {}
foreach config $configs {
    if {![file exists $config]} {
        lappend failures "$config: no such configuration"
        continue
    }
    set problem [run_config $config]
    if {$problem ne ""} {
        lappend failures "$config: $problem"
    } else {
        lappend verdicts $config
    }
}

puts "\nopen items (signoff/pending):"
if {[file exists signoff/pending]} {
    set stream [open signoff/pending]
    puts -nonewline [read $stream]
    close $stream
} else {
    puts "  none listed"
}

foreach config $verdicts {
    set name [file rootname [file tail $config]]
    set stream [open build/signoff_$name.log]
    regexp {(?n)^(SIGNOFF (?:PASS|OPEN)\M.*)$} [read $stream] -> line
    close $stream
    puts "signoff: $config: $line"
}
foreach failure $failures {
    puts "signoff: $failure"
}
exit [expr {[llength $failures] > 0}]
