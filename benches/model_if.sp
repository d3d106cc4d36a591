* model_if: transimpedance and third-order term of the IF amplifier, driven at the drain pins

.include model_cells.spice
.include model_pins.spice

.param f_a=20meg f_b=30meg
.param i_low=60u i_high=106.7u
.param i_tone=60u if_sign=1
.param t_settle=50n t_window=100n t_step=50p
.param code1=1 code0=0
.options reltol=1e-5

Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}

Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if bias

* the core's and LO buffer's bias inputs, held near the V_GS of their diodes
Vcore i_core 0 0.75
Vlo i_lo 0 0.75

* drain pins as mixer_core drives them: R_D and C_D, the core's dc level through a choke, and
* the differential signal current
xrd_p d_p vdd 0 sky130_fd_pr__res_high_po_5p73 l=3.97
xrd_n d_n vdd 0 sky130_fd_pr__res_high_po_5p73 l=3.97
xcd d_p d_n sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75 mf=2 m=2
Lhold_p d_p hold_p 1
Lhold_n d_n hold_n 1
Vhold_p hold_p 0 {v_pin_p}
Vhold_n hold_n 0 {v_pin_n}
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f
Isig_a d_n d_p dc 0 ac 1 sin(0 {if_sign*i_tone} {f_a})
Isig_b d_n d_p dc 0 sin(0 {if_sign*i_tone} {f_b})

* pin currents into if_feedback
Vsense_p d_p pin_p 0
Vsense_n d_n pin_n 0
Xfb pin_p pin_n x_p x_n if_p if_n 0 if_feedback
Xota vdd 0 x_p x_n if_p if_n v_cm_if i_ota if_ota
Cw_xp x_p 0 15f
Cw_xn x_n 0 15f
Cw_ifp if_p 0 40f
Cw_ifn if_n 0 40f
Rload if_p if_n 10k
Cload if_p if_n 2p

.csparam f_a_hz={f_a}
.csparam f_b_hz={f_b}
.csparam i_low_a={i_low}
.csparam i_high_a={i_high}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(if_p) v(if_n) i(Vsense_p) i(Vsense_n)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_if_stimulus.dat f_a_hz f_b_hz i_low_a i_high_a t_from_s t_to_s

* transimpedance from the pin current
ac dec 20 1meg 1g
let z_t = (v(if_p) - v(if_n)) / ((i(Vsense_p) - i(Vsense_n))/2)
wrdata model_if_ac.dat z_t

* two tones at IF, two levels, each normal and flipped
alterparam i_tone=$&i_low_a
alterparam if_sign=1
reset
run
let v_if = v(if_p) - v(if_n)
let i_pin = (i(Vsense_p) - i(Vsense_n))/2
linearize v_if i_pin
wrdata model_if_low_normal.dat v_if i_pin

alterparam if_sign=-1
reset
run
let v_if = v(if_p) - v(if_n)
let i_pin = (i(Vsense_p) - i(Vsense_n))/2
linearize v_if i_pin
wrdata model_if_low_flipped.dat v_if i_pin

alterparam i_tone=$&i_high_a
alterparam if_sign=1
reset
run
let v_if = v(if_p) - v(if_n)
let i_pin = (i(Vsense_p) - i(Vsense_n))/2
linearize v_if i_pin
wrdata model_if_high_normal.dat v_if i_pin

alterparam if_sign=-1
reset
run
let v_if = v(if_p) - v(if_n)
let i_pin = (i(Vsense_p) - i(Vsense_n))/2
linearize v_if i_pin
wrdata model_if_high_flipped.dat v_if i_pin
.endc
