* rf_core with the passives, the bias cell and its supplies, drain pins through R_in into a held
* virtual ground: the circuit of the core fit, driven at rf_src by the deck's own tones

Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}

* antiphase lo sources, 0 dBm available in total
Vlop lo_src_p 0 sin(0 {v_lo} {f_lo})
Vlon lo_src_n 0 sin(0 {-v_lo} {f_lo})
Rlop lo_src_p lo_p 50
Rlon lo_src_n lo_n 50

Rrf rf_src rf_in 50

Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if 0 0 0 bias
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
xrin_p pin_p x_p 0 sky130_fd_pr__res_high_po_2p85 l=4.88
xrin_n pin_n x_n 0 sky130_fd_pr__res_high_po_2p85 l=4.88
xrf_p x_p out_cm 0 sky130_fd_pr__res_high_po_2p85 l=13.93
xrf_n x_n out_cm 0 sky130_fd_pr__res_high_po_2p85 l=13.93
Ecm out_cm 0 v_cm_if 0 1
Cx_p x_p 0 1u
Cx_n x_n 0 1u
