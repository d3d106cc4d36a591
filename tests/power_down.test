package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set pi [expr {acos(-1.0)}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aalder-power-down-[pid]]
file delete -force $scratch
file mkdir $scratch

# synthetic run folders, written as wrdata writes them

proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc write_table {path names rows {digits 12}} {
    set width [expr {$digits + 8}]
    set header [join [lmap name $names {format " %-*s" [expr {$width - 1}] $name}] ""]
    set pattern [string repeat "% .${digits}e " [llength $names]]
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [format $pattern {*}$row]
    }
    close $channel
}

# ngspice writes .csparam values behind a scale column named yes
proc write_stimulus {path values} {
    write_table $path [list yes {*}[dict keys $values]] [list [list 1 {*}[dict values $values]]]
}

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# a letter O in place of the third digit of a field, as in 1.5O0e-03
proc put_letter {path line field} {
    set lines [read_lines $path]
    set text [lindex $lines $line-1]
    set start [lindex [regexp -all -indices -inline {\S+} $text] $field 0]
    lset lines $line-1 [string replace $text $start+3 $start+3 O]
    write_lines $path $lines
}

proc drop_field {path line} {
    set lines [read_lines $path]
    lset lines $line-1 [regsub {\s+\S+\s*$} [lindex $lines $line-1] ""]
    write_lines $path $lines
}

# exit status, printed figures as name value pairs, other lines, standard error
proc post {bench folder} {
    global root scratch env
    set env(SIGNOFF_DIR) $folder
    set errors [file join $scratch stderr.txt]
    set here [pwd]
    cd $root
    set channel [open |[list [info nameofexecutable] [file join benches post $bench.tcl] 2> $errors] r]
    cd $here
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    unset env(SIGNOFF_DIR)

    set figures {}
    set notes {}
    foreach line [split [string trimright $output \n] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {$line ne ""} {
            lappend notes $line
        }
    }
    set channel [open $errors r]
    set text [string trim [read $channel]]
    close $channel
    return [list $status $figures $notes $text]
}

# a clean exit with the figures in order, expected as {figures tolerance ?notes?}
proc printed {expected actual} {
    lassign $expected figures tolerance notes
    lassign $actual status printed_figures printed_notes errors
    if {$status != 0 || $errors ne "" || [llength $figures] != [llength $printed_figures]} {
        return 0
    }
    foreach {name value} $figures {printed_name number} $printed_figures {
        if {$name ne $printed_name || [catch {expr {abs($number - $value) <= $tolerance}} ok] || !$ok} {
            return 0
        }
    }
    return [string match $notes [join $printed_notes \n]]
}
customMatch printed printed

# exit 1 with nothing on standard output, the first line of standard error matching a pattern
proc refused {pattern actual} {
    lassign $actual status figures notes errors
    expr {$status == 1 && ![llength $figures] && ![llength $notes]
        && [string match $pattern [lindex [split $errors \n] 0]]}
}
customMatch refused refused

# pd_current: 15 mA until pd rises at 20 ns, then a current that moves linearly from early to
# late across the window, under a 1 mA lo-rate current and 10 mV of lo at the port
proc pd_current_run {name args} {
    global pi
    set options [dict merge {on 15e-3 early 5e-7 late 5e-7 t_to 1.5e-7 leak 0.01} $args]
    set folder [folder $name]
    write_stimulus [file join $folder pd_current_stimulus.dat] [list \
        f_lo_hz 2.4e9 p_lo_dbm 0 t_on_from_s 1e-8 t_power_down_s 2e-8 t_from_s 1e-7 \
        t_to_s [dict get $options t_to]]
    set early [dict get $options early]
    set late [dict get $options late]
    set rows {}
    for {set k 0} {$k <= 30000} {incr k} {
        set t [expr {$k * 5e-12}]
        set lo [expr {2 * $pi * 2.4e9 * $t}]
        if {$t < 2e-8} {
            set dc [dict get $options on]
        } elseif {$t < 1e-7} {
            set dc [expr {1e-3 * exp(-($t - 2e-8) / 5e-9) + $early}]
        } else {
            set dc [expr {$t < 1.25e-7 ? $early : $late}]
        }
        lappend rows [list $t [expr {[dict get $options leak] * cos($lo + 0.4) + 2e-3 * cos(2 * $lo)}] [expr {$dc + 1e-3 * sin($lo + 1.1)}]]
    }
    write_table [file join $folder pd_current.dat] {time v(rf_in) idd} $rows
    return $folder
}

test pd_current-1.1 {0.5 uA in power-down, 10 mV of lo at the port against 0 dBm available} -match printed -body {
    post pd_current [pd_current_run pd_current-1.1]
} -result {{idd_on_ma 15 idd_pd_ua 0.5 isolation_pd_db 30} 1e-4}

test pd_current-1.2 {current falling across the window reads its early half} -match printed -body {
    post pd_current [pd_current_run pd_current-1.2 early 8e-7 late 4e-7]
} -result {{idd_on_ma 15 idd_pd_ua 0.8 isolation_pd_db 30} 1e-4}

test pd_current-1.3 {current rising across the window reads its late half} -match printed -body {
    post pd_current [pd_current_run pd_current-1.3 early 4e-7 late 8e-7]
} -result {{idd_on_ma 15 idd_pd_ua 0.8 isolation_pd_db 30} 1e-4}

test pd_current-1.4 {a leak under the 1 uV floor reads 110 dB as a lower bound, with a note} -match printed -body {
    post pd_current [pd_current_run pd_current-1.4 leak 3e-11]
} -result {{idd_on_ma 15 idd_pd_ua 0.5 isolation_pd_db 110} 1e-4 {note: the lo bin at rf_in, 3e-11 V, lies under the simulator's floor of 1e-06 V (vntol), so isolation_pd_db is a lower bound}}

test pd_current-1.5 {no leak at all reads the same bound} -match printed -body {
    post pd_current [pd_current_run pd_current-1.5 leak 0]
} -result {{idd_on_ma 15 idd_pd_ua 0.5 isolation_pd_db 110} 1e-4 {note: the lo bin at rf_in, * V, lies under the simulator's floor of 1e-06 V (vntol), so isolation_pd_db is a lower bound}}

test pd_current-2.1 {chain that was never on before pd rose} -match printed -body {
    post pd_current [pd_current_run pd_current-2.1 on 2e-5]
} -result {{} 0 {note: the chain draws 2e-05 A before pd rises against 5e-07 A in power-down, so no idd_pd_ua is printed}}

test pd_current-3.1 {missing transient file} -match refused -body {
    set folder [pd_current_run pd_current-3.1]
    file delete [file join $folder pd_current.dat]
    post pd_current $folder
} -result {measure::read_table: cannot read */pd_current.dat}

test pd_current-3.2 {letter in the supply current} -match refused -body {
    set folder [pd_current_run pd_current-3.2]
    put_letter [file join $folder pd_current.dat] 25000 2
    post pd_current $folder
} -result {*/pd_current.dat line 25000 holds a non-numeric field*}

test pd_current-3.3 {short row in the transient file} -match refused -body {
    set folder [pd_current_run pd_current-3.3]
    drop_field [file join $folder pd_current.dat] 12000
    post pd_current $folder
} -result {*/pd_current.dat line 12000 has 2 fields, the first row 3*}

test pd_current-3.4 {window that ends half a period early} -match refused -body {
    post pd_current [pd_current_run pd_current-3.4 t_to [expr {1.5e-7 - 0.5 / 2.4e9}]]
} -result {pd_current: the window from 1e-07 to 1.24896e-07 s holds 59.75 lo periods, not a whole number}

test pd_current-3.5 {missing stimulus file} -match refused -body {
    set folder [pd_current_run pd_current-3.5]
    file delete [file join $folder pd_current_stimulus.dat]
    post pd_current $folder
} -result {measure::read_table: cannot read */pd_current_stimulus.dat}

# pd_wake: on values from the operating point, each quantity moving to its power-down value
# after pd rises and back with its own time constant after each release; tau maps a quantity to
# a time constant for each release, final to the reference currents' end value for each release
set pd_wake_on {i_core 5e-5 i_lo 5e-5 i_ota 5e-5 v(v_g) 1.29 v(v_cm_lo) 1.35 v(v_cm_if) 0.9 v(d_p) 1.3 v(d_n) 1.3 if_cm 0.9}
set pd_wake_off {i_core 0 i_lo 0 i_ota 0 v(v_g) 0 v(v_cm_lo) 0 v(v_cm_if) 1.8 v(d_p) 1.8 v(d_n) 1.8 if_cm 1.8}

proc pd_wake_run {name args} {
    global pd_wake_on pd_wake_off
    set options [dict merge {
        tau {v(v_cm_lo) {8e-7 8e-7 8e-7}} final {1 1 1} off_scale 1 on_scale 1 start 0
    } $args]
    set folder [folder $name]
    set releases {4e-6 1.9e-5 3.4e-5}
    write_stimulus [file join $folder pd_wake_stimulus.dat] {
        t_first_s 1e-6 t_on_s 1.2e-5 release1_s 4e-6 release2_s 1.9e-5 release3_s 3.4e-5
    }
    set names [dict keys $pd_wake_on]
    set rows {}
    for {set k 0} {$k <= 4600} {incr k} {
        set t [expr {$k * 1e-8 + [dict get $options start]}]
        set row [list $t]

        # which state, since when, and the end value of the current release
        set phase on
        set since 0
        set number 0
        if {$t >= 1e-6} {
            set phase off
            set since 1e-6
        }
        foreach release $releases {
            if {$t >= $release} {
                set phase on
                set since $release
                incr number
            }
            if {$t >= $release + 1.2e-5} {
                set phase off
                set since [expr {$release + 1.2e-5}]
            }
        }
        foreach name $names {
            set on [expr {[dict get $pd_wake_on $name] * [dict get $options on_scale]}]
            set off [dict get $pd_wake_off $name]
            if {[string match i_* $name]} {
                set off [expr {$on * (1 - [dict get $options off_scale])}]
            }
            if {$number > 0 && [string match i_* $name]} {
                set target [expr {$on * [lindex [dict get $options final] $number-1]}]
            } else {
                set target $on
            }
            set tau 5e-8
            if {$number > 0 && [dict exists $options tau $name]} {
                set tau [lindex [dict get $options tau $name] $number-1]
            }
            if {$phase eq "off"} {
                set value [expr {$off + ($on - $off) * exp(-($t - $since) / 2e-8)}]
            } elseif {$number == 0} {
                set value $on
            } else {
                set value [expr {$target + ($off - $target) * exp(-($t - $since) / $tau)}]
            }
            lappend row $value
        }
        lappend rows $row
    }
    write_table [file join $folder pd_wake.dat] [list time {*}$names] $rows
    return $folder
}

# 1 percent of a 1.35 V step from 0 V with 0.8 us is ln(100) times 0.8 us, 3.684 us, read at the
# next 10 ns sample
test pd_wake-1.1 {v_cm_lo the slowest after every release} -match printed -body {
    post pd_wake [pd_wake_run pd_wake-1.1]
} -result {{wake_us 3.69 current_ratio 1 current_ratio 1 current_ratio 1} 0.006 {note: release 1, v(v_cm_lo) is the last within 1 percent, after 3.690 us
note: release 2, v(v_cm_lo) is the last within 1 percent, after 3.690 us
note: release 3, v(v_cm_lo) is the last within 1 percent, after 3.690 us}}

# 1 percent of a 0.9 V step from 1.8 V with 1.5 us is ln(100) times 1.5 us, 6.908 us
test pd_wake-1.2 {the slowest release first, another quantity slowest there} -match printed -body {
    post pd_wake [pd_wake_run pd_wake-1.2 tau {if_cm {1.5e-6 1e-7 1e-7} v(v_cm_lo) {8e-7 4e-7 4e-7}}]
} -result {{wake_us 6.91 current_ratio 1 current_ratio 1 current_ratio 1} 0.006 {note: release 1, if_cm is the last within 1 percent, after 6.910 us
note: release 2, v(v_cm_lo) is the last within 1 percent, after 1.850 us
note: release 3, v(v_cm_lo) is the last within 1 percent, after 1.850 us}}

test pd_wake-1.3 {the slowest release last} -match printed -body {
    post pd_wake [pd_wake_run pd_wake-1.3 tau {i_lo {1e-7 1e-7 1.5e-6} v(v_cm_lo) {4e-7 4e-7 4e-7}}]
} -result {{wake_us 6.91 current_ratio 1 current_ratio 1 current_ratio 1} 0.006 {note: release 1, v(v_cm_lo) is the last within 1 percent, after 1.850 us
note: release 2, v(v_cm_lo) is the last within 1 percent, after 1.850 us
note: release 3, i_lo is the last within 1 percent, after 6.910 us}}

# a reference current 0.5 percent low after a release is within the wake-up band and reads as a ratio
test pd_wake-1.4 {current ratios in release order} -match printed -body {
    post pd_wake [pd_wake_run pd_wake-1.4 final {0.995 1 1.005}]
} -result {{wake_us 3.69 current_ratio 0.995 current_ratio 1 current_ratio 1.005} 0.006 {note: release 1, v(v_cm_lo) is the last within 1 percent, after 3.690 us
note: release 2, v(v_cm_lo) is the last within 1 percent, after 3.690 us
note: release 3, v(v_cm_lo) is the last within 1 percent, after 3.690 us}}

test pd_wake-2.1 {reference currents that do not fall in power-down} -match printed -body {
    post pd_wake [pd_wake_run pd_wake-2.1 off_scale 0.5]
} -result {{} 0 {note: i_core carries 2.5e-05 A before release 1 against 5e-05 A on, so no wake_us or current_ratio is printed}}

test pd_wake-2.2 {a zero-current operating point} -match printed -body {
    post pd_wake [pd_wake_run pd_wake-2.2 on_scale 0]
} -result {{} 0 {note: i_core carries 0 A before release 1 against 0 A on, so no wake_us or current_ratio is printed}}

test pd_wake-2.3 {a current that comes back 3 percent high} -match printed -body {
    post pd_wake [pd_wake_run pd_wake-2.3 final {1 1.03 1}]
} -result {{} 0 {note: release 1, v(v_cm_lo) is the last within 1 percent, after 3.690 us
note: i_core is not within 1 percent of its on value 5e-05 by the end of release 2, so no wake_us or current_ratio is printed}}

test pd_wake-2.4 {a current within 1 percent but still settling at the end of a release} -match printed -body {
    post pd_wake [pd_wake_run pd_wake-2.4 tau {v(v_cm_lo) {8e-7 8e-7 8e-7} i_ota {5e-8 5e-8 2.4e-6}}]
} -result {{} 0 {note: release 1, v(v_cm_lo) is the last within 1 percent, after 3.690 us
note: release 2, v(v_cm_lo) is the last within 1 percent, after 3.690 us
note: release 3, i_ota is the last within 1 percent, after 11.060 us
note: the reference current after release 3 still moves at 4.4e-05 s, so no wake_us or current_ratio is printed}}

test pd_wake-3.1 {missing transient file} -match refused -body {
    set folder [pd_wake_run pd_wake-3.1]
    file delete [file join $folder pd_wake.dat]
    post pd_wake $folder
} -result {measure::read_table: cannot read */pd_wake.dat}

test pd_wake-3.2 {letter in v_cm_if} -match refused -body {
    set folder [pd_wake_run pd_wake-3.2]
    put_letter [file join $folder pd_wake.dat] 2000 6
    post pd_wake $folder
} -result {*/pd_wake.dat line 2000 holds a non-numeric field*}

test pd_wake-3.3 {short row in the transient file} -match refused -body {
    set folder [pd_wake_run pd_wake-3.3]
    drop_field [file join $folder pd_wake.dat] 3000
    post pd_wake $folder
} -result {*/pd_wake.dat line 3000 has 9 fields, the first row 10*}

test pd_wake-3.4 {run that does not start at 0 s} -match refused -body {
    post pd_wake [pd_wake_run pd_wake-3.4 start 1e-9]
} -result {pd_wake: the run does not start at its operating point}

test pd_wake-3.5 {missing stimulus file} -match refused -body {
    set folder [pd_wake_run pd_wake-3.5]
    file delete [file join $folder pd_wake_stimulus.dat]
    post pd_wake $folder
} -result {measure::read_table: cannot read */pd_wake_stimulus.dat}

file delete -force $scratch
cleanupTests
