source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set stimulus [measure::read_table [file join $folder core_leak_stimulus.dat]]
foreach name {f_lo_hz p_lo_dbm t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}
set data [measure::read_table [file join $folder core_leak.dat]]
set leak [measure::magnitude [measure::bin [measure::column $data time] [measure::column $data v(rf_in)] $f_lo_hz $t_from_s $t_to_s]]

# nothing is printed until both figures are known
set leak_dbm [measure::dbm $leak 50]
set isolation_db [measure::isolation_db $leak 50 $p_lo_dbm]
measure::report leak_dbm $leak_dbm
measure::report isolation_db $isolation_db
