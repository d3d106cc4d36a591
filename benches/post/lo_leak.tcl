source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set stimulus [measure::read_table [file join $folder lo_leak_stimulus.dat]]
foreach name {f_lo_hz p_lo_dbm t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}
set data [measure::read_table [file join $folder lo_leak.dat]]
set leak [measure::bin [measure::column $data time] [measure::column $data v(rf_in)] $f_lo_hz $t_from_s $t_to_s]
set isolation [measure::isolation_bound [measure::magnitude $leak] 50 $p_lo_dbm]
if {[dict get $isolation bound]} {
    puts [format "note: the lo bin at rf_in, %.3g V, lies under the simulator's floor of %g V (vntol), so leak_dbm is an upper and isolation_db a lower bound" \
        [measure::magnitude $leak] [dict get $isolation floor_v]]
}
measure::report leak_dbm [dict get $isolation leak_dbm]
measure::report isolation_db [dict get $isolation isolation_db]
