* model_core: drain-pin current of rf_core against the incident wave at one level, rf sign flipped

* defaults that the header of a row with other points replaces
.param code1=1 code0=0 v_lo=0.447
.include model_cells.spice

.include model_core_params.spice

.param f_lo=2.4g f_1=2.42g f_2=2.43g
.param rf_sign=1
.param v_tone='rf_sign*sqrt(8*50*1e-3*10**(p_tone_dbm/10))'
.options reltol=1e-5

Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}

* antiphase lo sources, 0 dBm available in total
Vlop lo_src_p 0 sin(0 {v_lo} {f_lo})
Vlon lo_src_n 0 sin(0 {-v_lo} {f_lo})
Rlop lo_src_p lo_p 50
Rlon lo_src_n lo_n 50

* two tones in series behind 50 ohm
Vrf1 rf_src rf_mid sin(0 {v_tone} {f_1})
Vrf2 rf_mid 0 sin(0 {v_tone} {f_2})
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

* R_in of if_feedback into the OTA's virtual ground, which R_F holds at the OTA's dc input level
* and 1 uF holds at ground for every IF and RF tone
Vsense_p d_p pin_p 0
Vsense_n d_n pin_n 0
xrin_p pin_p x_p 0 sky130_fd_pr__res_high_po w=2 l=3.07
xrin_n pin_n x_n 0 sky130_fd_pr__res_high_po w=2 l=3.07
xrf_p x_p out_cm 0 sky130_fd_pr__res_high_po w=2 l=9.42
xrf_n x_n out_cm 0 sky130_fd_pr__res_high_po w=2 l=9.42
Ecm out_cm 0 v_cm_if 0 1
Cx_p x_p 0 1u
Cx_n x_n 0 1u

.save i(Vsense_p) i(Vsense_n) v(rf_in) v(d_p) v(d_n)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* dc levels that the IF bench holds its drain pins at
op
let v_pin_p = v(d_p)
let v_pin_n = v(d_n)
let i_pin_ua = 1e6*(i(Vsense_p) + i(Vsense_n))/2
wrdata model_core_op.dat v_pin_p v_pin_n i_pin_ua

run
let i_pin = (i(Vsense_p) - i(Vsense_n))/2
let v_rf = v(rf_in)
linearize i_pin v_rf
wrdata model_core_normal.dat i_pin v_rf

alterparam rf_sign=-1
reset
run
let i_pin = (i(Vsense_p) - i(Vsense_n))/2
let v_rf = v(rf_in)
linearize i_pin v_rf
wrdata model_core_flipped.dat i_pin v_rf
.endc
