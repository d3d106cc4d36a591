* two_tone: two equal tones at one level, then the same with the rf sign flipped

.include two_tone_cells.spice
.include two_tone_params.spice

.param f_lo=2.4g f_1=2.42g f_2=2.43g
.param rf_sign=1
.param v_tone='rf_sign*sqrt(8*50*1e-3*10**(p_tone_dbm/10))'

* On the extracted core the default reltol leaves the IM3 bins on a numerical floor, which bends
* the IM3 slope at corners where IIP3 is high, and 1e-4 was worse still at ff_hot with a weak LO.
.options reltol=1e-5

* two tones in series behind 50 ohm
Vrf1 rf_src rf_mid sin(0 {v_tone} {f_1})
Vrf2 rf_mid 0 sin(0 {v_tone} {f_2})
Rrf rf_src rf_in 50

.save v(if_p) v(if_n)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

run
let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata two_tone_normal.dat v_if

alterparam rf_sign=-1
reset
run
let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata two_tone_flipped.dat v_if
.endc
