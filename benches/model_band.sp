* model_band: drain-pin current of rf_core at four low-level tones across the rf band, lo fixed

* defaults that the header of a row with other points replaces
.param code1=1 code0=0 v_lo=0.447
.include model_cells.spice

.include model_band_params.spice

.param f_lo=2.4g
.param v_tone='sqrt(8*50*1e-3*10**(p_tone_dbm/10))'
.options reltol=1e-5

Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}

* antiphase lo sources, 0 dBm available in total
Vlop lo_src_p 0 sin(0 {v_lo} {f_lo})
Vlon lo_src_n 0 sin(0 {-v_lo} {f_lo})
Rlop lo_src_p lo_p 50
Rlon lo_src_n lo_n 50

* four tones in series behind 50 ohm, all inside 2.40 to 2.48 GHz
Vrf1 rf_src n1 sin(0 {v_tone} {f_lo+f_if1})
Vrf2 n1 n2 sin(0 {v_tone} {f_lo+f_if2})
Vrf3 n2 n3 sin(0 {v_tone} {f_lo+f_if3})
Vrf4 n3 0 sin(0 {v_tone} {f_lo+f_if4})
Rrf rf_src rf_in 50

Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if bias
Xrf vdd 0 rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail 0 passives

* the OTA's bias input, held near the V_GS of its diode
Vota i_ota 0 0.75

* wire loads of mixer_top outside rf_core
Cw_rf rf_in 0 40f
Cw_sp s_p 0 30f
Cw_sn s_n 0 30f
Cw_tail tail 0 30f
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f

* R_in into the held virtual ground, exactly as in model_core
Vsense_p d_p pin_p 0
Vsense_n d_n pin_n 0
xrin_p pin_p x_p 0 sky130_fd_pr__res_high_po w=2 l=3.07
xrin_n pin_n x_n 0 sky130_fd_pr__res_high_po w=2 l=3.07
xrf_p x_p out_cm 0 sky130_fd_pr__res_high_po w=2 l=9.42
xrf_n x_n out_cm 0 sky130_fd_pr__res_high_po w=2 l=9.42
Ecm out_cm 0 v_cm_if 0 1
Cx_p x_p 0 1u
Cx_n x_n 0 1u

.save i(Vsense_p) i(Vsense_n)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let i_pin = (i(Vsense_p) - i(Vsense_n))/2
linearize i_pin
wrdata model_band.dat i_pin
.endc
