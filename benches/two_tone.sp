* two_tone: third-order intercept from two levels, each with the rf sign flipped

.include harness.spice

.param f_lo=2.4g f_1=2.42g f_2=2.43g
.param p_low_dbm=-30 p_high_dbm=-25
.param p_tone_dbm=-30 rf_sign=1
.param v_tone='rf_sign*sqrt(8*50*1e-3*10**(p_tone_dbm/10))'
* Keep the step at 2.5 ps. At 5 ps the extracted core's numerical floor lifts the IM3 bins at
* -30 dBm a tone, and the IM3 slope at typical falls to 2.6.
.param t_settle=50n t_window=100n t_step=2.5p

* On the extracted core the default reltol leaves the IM3 bins on a numerical floor, which bends
* the IM3 slope at corners where IIP3 is high, and 1e-4 was worse still at ff_hot with a weak LO.
.options reltol=1e-5

* two tones in series behind 50 ohm
Vrf1 rf_src rf_mid sin(0 {v_tone} {f_1})
Vrf2 rf_mid 0 sin(0 {v_tone} {f_2})
Rrf rf_src rf_in 50

.csparam f_lo_hz={f_lo}
.csparam f_1_hz={f_1}
.csparam f_2_hz={f_2}
.csparam p_low={p_low_dbm}
.csparam p_high={p_high_dbm}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(if_p) v(if_n)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata two_tone_stimulus.dat f_lo_hz f_1_hz f_2_hz p_low p_high t_from_s t_to_s

* low level, normal and flipped
alterparam p_tone_dbm=$&p_low
alterparam rf_sign=1
reset
run
let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata two_tone_low_normal.dat v_if

alterparam rf_sign=-1
reset
run
let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata two_tone_low_flipped.dat v_if

* high level, normal and flipped
alterparam p_tone_dbm=$&p_high
alterparam rf_sign=1
reset
run
let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata two_tone_high_normal.dat v_if

alterparam rf_sign=-1
reset
run
let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata two_tone_high_flipped.dat v_if
.endc
