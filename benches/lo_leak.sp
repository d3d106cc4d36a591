* lo_leak: lo power that reaches the terminated rf port

.include harness.spice

.param f_lo=2.4g t_settle=15n t_window=10n t_step=5p

Rrf rf_in 0 50

.csparam f_lo_hz={f_lo}
.csparam p_lo_dbm={10*log10(2*v_lo**2/(8*50)/1e-3)}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(rf_in)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo_leak_stimulus.dat f_lo_hz p_lo_dbm t_from_s t_to_s
run
linearize v(rf_in)
wrdata lo_leak.dat v(rf_in)
.endc
