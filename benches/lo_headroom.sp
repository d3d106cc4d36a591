lo_headroom: lo buffer drain headroom with the lo running

.include ../spice/rf_core.spice
.include ../spice/passives.spice
.include ../spice/if_amp.spice

.param f_lo=2.4g v_lo=0.447 t_settle=20n t_window=10n t_step=5p

* bias code pins, 10 unless a row sets another code
.param code1=1 code0=0
Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}

* antiphase lo sources, 0 dBm available in total
Vlop lo_src_p 0 sin(0 {v_lo} {f_lo})
Vlon lo_src_n 0 sin(0 {-v_lo} {f_lo})
Rlop lo_src_p lo_p 50
Rlon lo_src_n lo_n 50
Rrf rf_in 0 50

* The chain of mixer_top is placed here block by block, because signoff reaches the inner nets
* of a drawn cell only through an instance at the top of the deck.
Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if 0 0 0 bias
Xrf vdd 0 rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail 0 passives
Xamp vdd 0 d_p d_n if_p if_n if_p if_n v_cm_if i_ota cmfb if_amp

* wire loads as in mixer_top: nets that leave rf_core, then the IF outputs
Cw_rf rf_in 0 40f
Cw_sp s_p 0 30f
Cw_sn s_n 0 30f
Cw_tail tail 0 30f
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f
Cw_ifp if_p 0 40f
Cw_ifn if_n 0 40f

Rload if_p if_n 10k
Cload if_p if_n 2p

.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(xrf.xlo.lo_dn) v(xrf.xlo.lo_dp)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
run

* the lower side's average and the lowest trough
meas tran lo_dn_avg avg v(xrf.xlo.lo_dn) from=$&t_from_s to=$&t_to_s
meas tran lo_dp_avg avg v(xrf.xlo.lo_dp) from=$&t_from_s to=$&t_to_s
meas tran lo_dn_low min v(xrf.xlo.lo_dn) from=$&t_from_s to=$&t_to_s
meas tran lo_dp_low min v(xrf.xlo.lo_dp) from=$&t_from_s to=$&t_to_s
let lo_drain_v = lo_dn_avg
if lo_dp_avg < lo_dn_avg
  let lo_drain_v = lo_dp_avg
end
let lo_drain_min_v = lo_dn_low
if lo_dp_low < lo_dn_low
  let lo_drain_min_v = lo_dp_low
end
echo "lo_drain_v = $&lo_drain_v"
echo "lo_drain_min_v = $&lo_drain_min_v"
.endc

.end
