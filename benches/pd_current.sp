* pd_current: supply current and lo leak at the rf port in power-down, lo running

.include harness.spice

* pd rises 20 ns after the operating point. The window of whole lo periods starts 130 ns later,
* when what is left is the subthreshold charging of nodes that float in power-down, falling roughly
* as 1/t.
.param f_lo=2.4g t_power_down=20n t_settle=130n t_window=100n t_step=10p
.param t_from={t_power_down+t_settle}

Rrf rf_in 0 50

.csparam f_lo_hz={f_lo}
.csparam p_lo_dbm={10*log10(2*v_lo**2/(8*50)/1e-3)}
.csparam t_on_from_s={t_power_down-10n}
.csparam t_power_down_s={t_power_down}
.csparam t_from_s={t_from}
.csparam t_to_s={t_from+t_window}

.save v(rf_in) i(vdd)
.tran {t_step} {t_from+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pd_current_stimulus.dat f_lo_hz p_lo_dbm t_on_from_s t_power_down_s t_from_s t_to_s
run
let idd = -i(vdd)
linearize v(rf_in) idd
wrdata pd_current.dat v(rf_in) idd
.endc
