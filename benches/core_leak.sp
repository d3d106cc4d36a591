* core_leak: lo power that reaches the terminated rf port of rf_core alone

.include ../spice/rf_core.spice
.include ../spice/passives.spice

.param f_lo=2.4g v_lo=0.447 t_settle=20n t_window=10n t_step=2.5p

* The bias cell is left out, because every kit device of this bench must lie in the layout.
* Its outputs at tt and code 10 stand in, read from the oppoint run at tt of the whole chain on
* the schematic (make oppoint, runs/oppoint.txt: i_core_ref_ua, i_lo_ref_ua, v_g_v, v_cm_lo_v).
* The references are currents into the core's own mirror diodes, so the tails follow each corner.
.param i_core_ref=49.75u i_lo_ref=49.75u v_g_typical=1.287 v_cm_lo_typical=1.35

* IF feedback input resistors into the OTA input common mode, read from the same run
* (r_in_ohm, v_ota_in_v)
.param r_in=699 v_ota_in=1.199

Vdd vdd 0 {vdd}
Iref_core vdd i_core {i_core_ref}
Iref_lo vdd i_lo {i_lo_ref}
Vg v_g 0 {v_g_typical}
Vcm_lo v_cm_lo 0 {v_cm_lo_typical}
Vota_in ota_in 0 {v_ota_in}
Rin_p d_p ota_in {r_in}
Rin_n d_n ota_in {r_in}

* antiphase lo sources, 0 dBm available in total
Vlop lo_src_p 0 sin(0 {v_lo} {f_lo})
Vlon lo_src_n 0 sin(0 {-v_lo} {f_lo})
Rlop lo_src_p lo_p 50
Rlon lo_src_n lo_n 50

Rrf rf_in 0 50

Xrf vdd 0 rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail 0 passives

* wire loads of the nets that leave the core, as in mixer_top
Cw_rf rf_in 0 40f
Cw_sp s_p 0 30f
Cw_sn s_n 0 30f
Cw_tail tail 0 30f
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f

.csparam f_lo_hz={f_lo}
.csparam p_lo_dbm={10*log10(2*v_lo**2/(8*50)/1e-3)}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(rf_in)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata core_leak_stimulus.dat f_lo_hz p_lo_dbm t_from_s t_to_s
run
linearize v(rf_in)
wrdata core_leak.dat v(rf_in)
.endc

.end
