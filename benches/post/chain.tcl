source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set stimulus [measure::read_table [file join $folder chain_stimulus.dat]]
foreach name {v_rf_emf f_if_hz t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}
set data [measure::read_table [file join $folder chain.dat]]
set time [measure::column $data time]
set v_if [measure::column $data v_if]

# conversion gain
set if_out [measure::bin $time $v_if $f_if_hz $t_from_s $t_to_s]
measure::report cg_db [measure::cg_db [measure::magnitude $if_out] $v_rf_emf]
