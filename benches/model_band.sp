* model_band: drain-pin current of rf_core at four low-level tones across the rf band, lo fixed

* defaults that the header of a row with other points replaces
.param code1=1 code0=0 v_lo=0.447
.include model_cells.spice

.include model_band_params.spice

.param f_lo=2.4g
.param v_tone='sqrt(8*50*1e-3*10**(p_tone_dbm/10))'

* The tones are small and read against each other, so the default reltol serves, and under it the
* step can grow to 10 ps where reltol 1e-5 holds it near 6 ps.

.include core_fit.spice

* four tones in series behind 50 ohm, all inside 2.40 to 2.48 GHz
Vrf1 rf_src n1 sin(0 {v_tone} {f_lo+f_if1})
Vrf2 n1 n2 sin(0 {v_tone} {f_lo+f_if2})
Vrf3 n2 n3 sin(0 {v_tone} {f_lo+f_if3})
Vrf4 n3 0 sin(0 {v_tone} {f_lo+f_if4})

.save i(Vsense_p) i(Vsense_n)
.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let i_pin = (i(Vsense_p) - i(Vsense_n))/2
linearize i_pin
wrdata model_band.dat i_pin
.endc
