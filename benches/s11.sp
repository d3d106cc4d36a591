* s11: rf port reflection with the lo running, across the band

.include harness.spice

.param f_rf=2.40g f_if=20meg f_lo='f_rf-f_if' p_rf_dbm=-30
.param f_rf1=2.40g f_rf2=2.44g f_rf3=2.48g
.param v_rf='sqrt(8*50*1e-3*10**(p_rf_dbm/10))'
.param t_settle=20n t_window=50n t_step=5p

Vrf rf_src 0 sin(0 {v_rf} {f_rf})
Rrf rf_src rf_in 50

.csparam f_rf1_hz={f_rf1}
.csparam f_rf2_hz={f_rf2}
.csparam f_rf3_hz={f_rf3}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(rf_in) i(vrf)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata s11_stimulus.dat f_rf1_hz f_rf2_hz f_rf3_hz t_from_s t_to_s

* current into the port is the source current reversed
alterparam f_rf=$&f_rf1_hz
reset
run
let i_port = -i(vrf)
linearize v(rf_in) i_port
wrdata s11_1.dat v(rf_in) i_port

alterparam f_rf=$&f_rf2_hz
reset
run
let i_port = -i(vrf)
linearize v(rf_in) i_port
wrdata s11_2.dat v(rf_in) i_port

alterparam f_rf=$&f_rf3_hz
reset
run
let i_port = -i(vrf)
linearize v(rf_in) i_port
wrdata s11_3.dat v(rf_in) i_port
.endc
