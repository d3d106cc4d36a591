source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)

# the circuit failed a condition: no figure, so the row reads as missed
proc refuse {message} {
    puts "note: $message, so no idd_pd_ua is printed"
    exit 0
}

proc garbled {message} {
    puts stderr "pd_current: $message"
    exit 1
}

set stimulus [measure::read_table [file join $folder pd_current_stimulus.dat]]
foreach name {f_lo_hz p_lo_dbm t_on_from_s t_power_down_s t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}
set data [measure::read_table [file join $folder pd_current.dat]]
set time [measure::column $data time]
set idd [measure::column $data idd]

# every window holds whole lo periods, so the lo-rate current averages out
set t_half [expr {($t_from_s + $t_to_s) / 2.0}]
foreach {from to} [list $t_on_from_s $t_power_down_s $t_from_s $t_half $t_half $t_to_s] {
    set cycles [expr {($to - $from) * $f_lo_hz}]
    if {!($cycles >= 1) || abs($cycles - round($cycles)) > 1e-6} {
        garbled "the window from [format %.6g $from] to [format %.6g $to] s holds [format %.9g $cycles] lo periods, not a whole number"
    }
}
if {!($t_power_down_s <= $t_from_s)} {
    garbled "the power-down window starts at $t_from_s s, before pd rises at $t_power_down_s s"
}

# The larger half of the window is taken, so a current still falling or one rising again reads high.
set on [measure::window_mean $time $idd $t_on_from_s $t_power_down_s]
set early [measure::window_mean $time $idd $t_from_s $t_half]
set late [measure::window_mean $time $idd $t_half $t_to_s]
set off [expr {max($early, $late)}]
if {!($on > 0 && $on >= 100 * abs($off))} {
    refuse "the chain draws [format %.3g $on] A before pd rises against [format %.3g $off] A in power-down"
}

set leak [measure::bin $time [measure::column $data v(rf_in)] $f_lo_hz $t_from_s $t_to_s]
measure::report idd_on_ma [expr {1e3 * $on}]
measure::report idd_pd_ua [expr {1e6 * $off}]
set isolation [measure::isolation_bound [measure::magnitude $leak] 50 $p_lo_dbm]
if {[dict get $isolation bound]} {
    puts [format "note: the lo bin at rf_in, %.3g V, lies under the simulator's floor of %g V (vntol), so isolation_pd_db is a lower bound" \
        [measure::magnitude $leak] [dict get $isolation floor_v]]
}
measure::report isolation_pd_db [dict get $isolation isolation_db]
