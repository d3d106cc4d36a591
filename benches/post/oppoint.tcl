source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set stimulus [measure::read_table [file join $folder oppoint_stimulus.dat]]
foreach name {v_rf_emf f_rf_hz f_lo_hz f_if_hz t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}
set quiescent [measure::read_table [file join $folder oppoint_op.dat]]
foreach name {core_tail_ma lo_tail_ma m1_vov_mv m2_vov_mv core_tail_sat_mv lo_tail_sat_mv ota_tail_sat_mv cmfb_tail_sat_mv
        out_sink_sat_mv out_drive_sat_mv out_sink_ma out_drive_ma i_fb_ua} {
    set $name [lindex [measure::column $quiescent $name] 0]
}
set bias [measure::read_table [file join $folder oppoint_bias.dat]]
set data [measure::read_table [file join $folder oppoint.dat]]
foreach name {time v_if p_supply_mw i_m1 i_m2 i_coil core_tail_sat lo_tail_sat lo_dn lo_dp} {
    set $name [measure::column $data $name]
}

proc at {values freq} {
    global time t_from_s t_to_s
    measure::bin $time $values $freq $t_from_s $t_to_s
}

proc over_window {what values} {
    global time t_from_s t_to_s
    measure::window_$what $time $values $t_from_s $t_to_s
}

# An operating point that failed over to a transient can leave the bias loop in another state,
# so the quiescent tail current must agree with the pair's average current under the lo.
set pair_ma [expr {1e3 * [over_window mean [measure::combine $i_m1 $i_m2 1]]}]
if {!($core_tail_ma > 0) || abs($pair_ma - $core_tail_ma) > 0.1 * $core_tail_ma} {
    puts stderr "oppoint: quiescent core tail [format %.4g $core_tail_ma] mA against [format %.4g $pair_ma] mA in the pair under the lo"
    exit 1
}

# conversion gain and supply power, as chain measures them
set if_out [at $v_if $f_if_hz]
set figures [dict create cg_db [measure::cg_db [measure::magnitude $if_out] $v_rf_emf]]
dict set figures supply_mw [over_window mean $p_supply_mw]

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

# lo buffer drain headroom: the lower side's average and the lowest trough
dict set figures lo_drain_v [measure::lowest [list [over_window mean $lo_dn] [over_window mean $lo_dp]]]
dict set figures lo_drain_min_v [measure::lowest [list [over_window min $lo_dn] [over_window min $lo_dp]]]

# quiescent point, the worse device of the pair
dict set figures core_tail_ma $core_tail_ma
dict set figures lo_tail_ma $lo_tail_ma

# share of a hard-switched CML's (2/pi) I_LO that reaches each source
if {!($lo_tail_ma > 0)} {
    puts stderr "oppoint: LO tail current [format %.4g $lo_tail_ma] mA, so eta has no meaning"
    exit 1
}
dict set figures eta [expr {[dict get $figures lo_source_ma] / (2.0 / acos(-1.0) * $lo_tail_ma)}]

# pair overdrive and tail sinks
dict set figures pair_vov_mv [measure::lowest [list $m1_vov_mv $m2_vov_mv]]
foreach name {core_tail_sat_mv lo_tail_sat_mv ota_tail_sat_mv cmfb_tail_sat_mv} {
    dict set figures $name [set $name]
}

# the OTA's output stage
foreach name {out_sink_sat_mv out_drive_sat_mv out_sink_ma out_drive_ma i_fb_ua} {
    dict set figures $name [set $name]
}

# bias and if feedback as the core sees them
foreach name {i_core_ref_ua i_lo_ref_ua v_g_v v_cm_lo_v v_ota_in_v r_in_ohm} {
    dict set figures $name [lindex [measure::column $bias $name] 0]
}

# tail sinks at the lowest point of the lo cycle
dict set figures core_tail_sat_min_mv [expr {1e3 * [over_window min $core_tail_sat]}]
dict set figures lo_tail_sat_min_mv [expr {1e3 * [over_window min $lo_tail_sat]}]

# nothing is printed until every figure is known
dict for {name value} $figures {
    measure::report $name $value
}
