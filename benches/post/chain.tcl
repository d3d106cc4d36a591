source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set stimulus [measure::read_table [file join $folder chain_stimulus.dat]]
foreach name {v_rf_emf f_rf_hz f_lo_hz f_if_hz t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}
set data [measure::read_table [file join $folder chain.dat]]
set time [measure::column $data time]
set v_if [measure::column $data v_if]
set i_m1 [measure::column $data i_m1]
set i_m2 [measure::column $data i_m2]
set i_coil [measure::column $data i_coil]

proc at {values freq} {
    global time t_from_s t_to_s
    measure::bin $time $values $freq $t_from_s $t_to_s
}

# conversion gain
set if_out [at $v_if $f_if_hz]
set figures [dict create cg_db [measure::cg_db [measure::magnitude $if_out] $v_rf_emf]]

# gain budget: rf current, steering and transimpedance multiply to the gain
set pair_rf [measure::magnitude [at [measure::combine $i_m1 $i_m2 1] $f_rf_hz]]
set pair_if [measure::magnitude [at [measure::combine $i_m1 $i_m2 -1] $f_if_hz]]
dict set figures rf_ms [expr {1e3 * $pair_rf / ($v_rf_emf / 2.0)}]
dict set figures steering [expr {$pair_if / $pair_rf}]
dict set figures zt_ohm [expr {[measure::magnitude $if_out] / $pair_if}]

# lo drive: the coupling capacitor's current is the coil current less the device's
set lo_into_source [at [measure::combine $i_coil $i_m1 -1] $f_lo_hz]
dict set figures lo_source_ma [expr {1e3 * [measure::magnitude $lo_into_source]}]
dict set figures min_drain_ratio [measure::min_share $time $i_m1 $i_m2 $t_from_s $t_to_s]

# nothing is printed until every figure is known
dict for {name value} $figures {
    measure::report $name $value
}
