source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set ramps {10n 1u 100u}

# bias_ramp writes the same runs under its own name
set prefix [expr {[llength $argv] ? [lindex $argv 0] : "bias_start"}]

# the circuit failed a condition: no figure, so the row reads as missed
proc refuse {message} {
    puts "note: $message, so no current_ratio is printed"
    exit 0
}

# the data itself is unusable: the bench fails to run
proc garbled {message} {
    puts stderr "$::prefix: $message"
    exit 1
}

proc read_run {folder run} {
    global prefix
    set table [measure::read_table [file join $folder ${prefix}_$run.dat]]
    foreach name {time iref istart} {
        set $name [measure::column $table $name]
    }
    if {[llength $time] < 10} {
        garbled "run $run holds only [llength $time] samples"
    }
    return [list $time $iref $istart]
}

# the last 2 us of every run, well after its ramp, must be flat to 0.2 percent
proc settled {run time iref} {
    set from [expr {[lindex $time end] - 2e-6}]
    set last [lindex $iref end]
    foreach t $time i $iref {
        if {$t >= $from && abs($i - $last) > 0.002 * abs($last)} {
            refuse "the reference current of run $run still moves at [format %.3g $t] s"
        }
    }
    return $last
}

# every run is read and checked before any is judged, so bad data is never taken for a failed start
set names {forced zero}
foreach ramp $ramps {
    lappend names ramp_$ramp
}
foreach name $names {
    dict set runs $name [read_run $folder $name]
}
lassign [dict get $runs zero] time iref istart
if {[lindex $time 0] != 0} {
    garbled "the zero-state run does not start at its operating point"
}
set zero [lindex $iref 0]

# forced-on run against the degenerate state
lassign [dict get $runs forced] time iref istart
set forced [settled forced $time $iref]
if {!($forced > 0 && $forced >= 100 * abs($zero))} {
    refuse "the forced run carries [format %.3g $forced] A against [format %.3g $zero] A in the zero state"
}

# every ramp first, then the figures
# A reference that ends under 1 % of the forced run never left the zero state. Its ratio is printed
# as it is, because a failed start must still show its figure, and neither its settling at leakage
# level nor the start-up device's current against it means anything.
foreach ramp $ramps {
    lassign [dict get $runs ramp_$ramp] time iref istart
    if {abs([lindex $iref end]) < 0.01 * $forced} {
        puts "note: the reference stays in its zero state after the $ramp ramp"
        dict set ratio $ramp [expr {[lindex $iref end] / $forced}]
        continue
    }
    set final [settled ramp_$ramp $time $iref]
    set leak [lindex $istart end]
    if {!($final > 0 && abs($leak) < 0.01 * $final)} {
        refuse "the start-up device carries [format %.3g $leak] A against [format %.3g $final] A after the $ramp ramp"
    }
    dict set ratio $ramp [expr {$final / $forced}]
}
foreach ramp $ramps {
    measure::report current_ratio [dict get $ratio $ramp]
}
