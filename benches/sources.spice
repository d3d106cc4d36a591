* supply, code and power-down pins, lo drive, if load and the chain under test

.param v_lo=0.447

* bias code pins, 10 unless a row sets another code
.param code1=1 code0=0
Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}

* power-down pin, off unless a row sets it
* pd_current raises it at t_power_down. The default lies beyond every transient, so the other benches
* see a DC level.
.param power_down=0 t_power_down=1
Vpd pd 0 PWL(0 {power_down*vdd} {t_power_down} {power_down*vdd} {t_power_down+10n} {vdd})

* antiphase lo sources, 0 dBm available in total
Vlop lo_src_p 0 sin(0 {v_lo} {f_lo})
Vlon lo_src_n 0 sin(0 {-v_lo} {f_lo})
Rlop lo_src_p lo_p 50
Rlon lo_src_n lo_n 50

Rload if_p if_n 10k
Cload if_p if_n 2p

Xdut vdd 0 rf_in lo_p lo_n if_p if_n ib_sel1 ib_sel0 pd mixer_top
