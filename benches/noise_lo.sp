* noise_lo: the LO alone, whose swing at the pair's sources and the drains' mean set the frozen
* states of noise_states

.include harness.spice

.param f_lo=2.4g t_settle=15n t_window=10n t_step=5p

Rrf rf_in 0 50

.csparam f_lo_hz={f_lo}
.csparam v_lo_v={v_lo}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(xdut.s_p) v(xdut.s_n) v(xdut.d_p) v(xdut.d_n)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata noise_lo_stimulus.dat f_lo_hz v_lo_v t_from_s t_to_s
run
linearize v(xdut.s_p) v(xdut.s_n) v(xdut.d_p) v(xdut.d_n)
wrdata noise_lo.dat v(xdut.s_p) v(xdut.s_n) v(xdut.d_p) v(xdut.d_n)
meas tran s_p_mean avg v(xdut.s_p) from=$&t_from_s to=$&t_to_s
.endc
