# usage: tclsh scripts/test.tcl
# Unit tests of the measurement code, then the whole sign-off of every configuration in signoff/, then
# one count line.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts configs.tcl]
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

# each configuration's sign-off counts as one case, judged by the line signoff.tcl ends with
if {[catch {signoff_configs $root} configs]} {
    puts "signoff: $configs"
    incr failed
    set configs {}
} else {
    set pipe [open [list | tclsh scripts/signoff.tcl {*}$configs 2>@1] r]
    set results {}
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^signoff: (\S+): (.*)$} $line -> config result]} {
            dict set results $config $result
        }
    }
    catch {close $pipe}
}
foreach config $configs {
    if {[dict exists $results $config] && [regexp {^SIGNOFF (PASS|OPEN)\M} [dict get $results $config]]} {
        incr passed
    } else {
        incr failed
    }
}

puts "\ntotal: $passed passed, $failed failed"
exit [expr {$failed > 0}]
