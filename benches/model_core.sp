* model_core: drain-pin current of rf_core against the incident wave at one level, rf sign flipped

* defaults that the header of a row with other points replaces
.param code1=1 code0=0 v_lo=0.447
.include model_cells.spice

.include model_core_params.spice

.param f_lo=2.4g f_1=2.42g f_2=2.43g
.param rf_sign=1
.param v_tone='rf_sign*sqrt(8*50*1e-3*10**(p_tone_dbm/10))'
.options reltol=1e-5

.include core_fit.spice

* two tones in series behind 50 ohm
Vrf1 rf_src rf_mid sin(0 {v_tone} {f_1})
Vrf2 rf_mid 0 sin(0 {v_tone} {f_2})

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
