* aalder-mix: the whole chain

.include passives.spice

.subckt mixer_top vdd vss rf_in lo_p lo_n if_p if_n ib_sel1 ib_sel0 pd
Xbias vdd vss ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if pd vss vss bias
Xrf vdd vss rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail vss passives
Xamp vdd vss d_p d_n if_p if_n if_p if_n v_cm_if i_ota cmfb if_amp

* estimated wire loads, not part of any LVS netlist
* Every net below runs between the cells, so each load stays beside the extracted cells, which cover
* only the wiring inside their own boundaries.

* nets that leave rf_core for T1, the source coil and if_amp
Cw_rf rf_in vss 40f
Cw_sp s_p vss 30f
Cw_sn s_n vss 30f
Cw_tail tail vss 30f
Cw_dp d_p vss 25f
Cw_dn d_n vss 25f

* IF outputs, which leave if_amp for the load
Cw_ifp if_p vss 40f
Cw_ifn if_n vss 40f
.ends mixer_top
