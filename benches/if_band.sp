* if_band: conversion gain of five tones across the if band

.include harness.spice

.param f_lo=2.4g p_tone_dbm=-40
.param v_tone='sqrt(8*50*1e-3*10**(p_tone_dbm/10))'
.param f_if1=5meg f_if2=20meg f_if3=40meg f_if4=60meg f_if5=80meg
.param t_settle=20n t_window=200n t_step=10p

* five tones in series behind 50 ohm, all inside 2.40 to 2.48 GHz
Vrf1 rf_src n1 sin(0 {v_tone} {f_lo+f_if1})
Vrf2 n1 n2 sin(0 {v_tone} {f_lo+f_if2})
Vrf3 n2 n3 sin(0 {v_tone} {f_lo+f_if3})
Vrf4 n3 n4 sin(0 {v_tone} {f_lo+f_if4})
Vrf5 n4 0 sin(0 {v_tone} {f_lo+f_if5})
Rrf rf_src rf_in 50

.csparam v_tone_emf={v_tone}
.csparam f_if1_hz={f_if1}
.csparam f_if2_hz={f_if2}
.csparam f_if3_hz={f_if3}
.csparam f_if4_hz={f_if4}
.csparam f_if5_hz={f_if5}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(if_p) v(if_n)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata if_band_stimulus.dat v_tone_emf f_if1_hz f_if2_hz f_if3_hz f_if4_hz f_if5_hz t_from_s t_to_s
run
let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata if_band.dat v_if
.endc
