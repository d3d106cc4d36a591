* supply_split: average supply current of each block with the lo and an rf tone running, schematic only

.include ../spice/passives.spice
.include ../spice/if_amp.spice

.param v_lo=0.447
.param p_rf_dbm=-30 f_rf=2.42g f_lo=2.4g
.param v_rf='sqrt(8*50*1e-3*10**(p_rf_dbm/10))'
.param t_settle=50n t_window=50n t_step=5p

* one supply per block, each at the corner's vdd
.param code1=1 code0=0
Vdd_bias vdd_bias 0 {vdd}
Vdd_rf vdd_rf 0 {vdd}
Vdd_ota vdd_ota 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}

* antiphase lo sources, 0 dBm available in total
Vlop lo_src_p 0 sin(0 {v_lo} {f_lo})
Vlon lo_src_n 0 sin(0 {-v_lo} {f_lo})
Rlop lo_src_p lo_p 50
Rlon lo_src_n lo_n 50

* rf through 50 ohm
Vrf rf_src 0 sin(0 {v_rf} {f_rf})
Rrf rf_src rf_in 50

* the blocks of mixer_top
Xbias vdd_bias 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if 0 0 0 bias
Xrf vdd_rf 0 rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail 0 passives
Xamp vdd_ota 0 d_p d_n if_p if_n if_p if_n v_cm_if i_ota cmfb if_amp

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
.csparam v_supply={vdd}

.save i(vdd_bias) i(vdd_rf) i(vdd_ota)
+ @m.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[id] @m.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[id]
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
run

* each source sinks its block's current, so the sign is turned
let bias = -1000*i(vdd_bias)
let rf = -1000*i(vdd_rf)
let ota = -1000*i(vdd_ota)
let core_tail = 1000*@m.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
let lo_tail = 1000*@m.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[id]
meas tran bias_ma avg bias from=$&t_from_s to=$&t_to_s
meas tran rf_core_ma avg rf from=$&t_from_s to=$&t_to_s
meas tran ota_ma avg ota from=$&t_from_s to=$&t_to_s
meas tran core_tail_ma avg core_tail from=$&t_from_s to=$&t_to_s
meas tran lo_tail_ma avg lo_tail from=$&t_from_s to=$&t_to_s

* The LO buffer's supply current has no path but its tail sink, so its average is the tail's and
* the rest of rf_core's is the mixer core's.
let lo_ma = lo_tail_ma
let core_ma = rf_core_ma - lo_tail_ma
let total_ma = bias_ma + rf_core_ma + ota_ma
echo "lo_ma = $&lo_ma"
echo "core_ma = $&core_ma"
let total_mw = total_ma*v_supply
echo "total_ma = $&total_ma"
echo "total_mw = $&total_mw"
.endc

.end
