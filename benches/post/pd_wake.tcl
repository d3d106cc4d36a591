source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set currents {i_core i_lo i_ota}
set watched [list {*}$currents v(v_g) v(v_cm_lo) v(v_cm_if) v(d_p) v(d_n) if_cm]

# the circuit failed a condition: no figure, so the rows read as missed
proc refuse {message} {
    puts "note: $message, so no wake_us or current_ratio is printed"
    exit 0
}

proc garbled {message} {
    puts stderr "pd_wake: $message"
    exit 1
}

set stimulus [measure::read_table [file join $folder pd_wake_stimulus.dat]]
foreach name {t_first_s t_on_s release1_s release2_s release3_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}
set releases [list $release1_s $release2_s $release3_s]
set data [measure::read_table [file join $folder pd_wake.dat]]
set time [measure::column $data time]
foreach name $watched {
    dict set trace $name [measure::column $data $name]
}
if {[lindex $time 0] != 0} {
    garbled "the run does not start at its operating point"
}
if {!($t_first_s > 0 && $t_first_s < $release1_s && $release1_s + $t_on_s <= $release2_s
        && $release2_s + $t_on_s <= $release3_s && $release3_s + $t_on_s <= [lindex $time end] * (1 + 1e-9))} {
    garbled "the releases at $releases s with $t_on_s s on do not fit a run of [lindex $time end] s"
}

# indices of the samples from t0 up to, not including, t1
proc span {time t0 t1} {
    set first -1
    set last -1
    set index 0
    foreach t $time {
        if {$t >= $t0 && $t < $t1} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last - $first < 10} {
        garbled "fewer than 11 samples from $t0 to $t1 s"
    }
    return [list $first $last]
}

proc total {trace index} {
    global currents
    set sum 0.0
    foreach name $currents {
        set sum [expr {$sum + [lindex [dict get $trace $name] $index]}]
    }
    return $sum
}

# the total reference current must hold within 0.2 percent over the last 2 us of a span
proc settled {what time trace first last} {
    set end [total $trace $last]
    set from [expr {[lindex $time $last] - 2e-6}]
    for {set index $first} {$index <= $last} {incr index} {
        if {[lindex $time $index] >= $from && abs([total $trace $index] - $end) > 0.002 * abs($end)} {
            refuse "the reference current $what still moves at [format %.3g [lindex $time $index]] s"
        }
    }
    return $end
}

# On values: the operating point at pd = 0, held until pd first rises. Every reference current
# must later fall under a hundredth of it in power-down, so a zero-current start cannot pass.
lassign [span $time 0 $t_first_s] first last
set on_total [settled "before the first power-down" $time $trace $first $last]
foreach name $watched {
    dict set on $name [lindex [dict get $trace $name] $last]
}

set worst 0.0
set ratios {}
set release_number 0
foreach release $releases {
    incr release_number
    lassign [span $time 0 $release] -> off_index
    foreach name $currents {
        set value [dict get $on $name]
        set off [lindex [dict get $trace $name] $off_index]
        if {!($value > 0 && abs($off) < 0.01 * $value)} {
            refuse "$name carries [format %.3g $off] A before release $release_number against [format %.3g $value] A on"
        }
    }

    # wake-up: the time after the release at which the last watched quantity stays within 1 percent
    lassign [span $time $release [expr {$release + $t_on_s}]] first last
    set slowest ""
    set slowest_time -1.0
    foreach name $watched {
        set value [dict get $on $name]
        set values [dict get $trace $name]
        set outside -1
        for {set index $first} {$index <= $last} {incr index} {
            if {abs([lindex $values $index] - $value) > 0.01 * abs($value)} {
                set outside $index
            }
        }
        if {$outside == $last} {
            refuse "$name is not within 1 percent of its on value [format %.4g $value] by the end of release $release_number"
        }
        set wake [expr {$outside < 0 ? 0.0 : [lindex $time $outside+1] - $release}]
        if {$wake > $slowest_time} {
            set slowest $name
            set slowest_time $wake
        }
    }
    puts [format "note: release %d, %s is the last within 1 percent, after %.3f us" \
        $release_number $slowest [expr {1e6 * $slowest_time}]]
    set worst [expr {max($worst, $slowest_time)}]
    lappend ratios [expr {[settled "after release $release_number" $time $trace $first $last] / $on_total}]
}

measure::report wake_us [expr {1e6 * $worst}]
foreach ratio $ratios {
    measure::report current_ratio $ratio
}
