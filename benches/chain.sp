* chain: conversion at 20 MHz IF and supply power

.include harness.spice

.param p_rf_dbm=-30 f_rf=2.42g f_lo=2.4g
.param v_rf='sqrt(8*50*1e-3*10**(p_rf_dbm/10))'
.param t_settle=50n t_window=50n t_step=10p

* rf through 50 ohm
Vrf rf_src 0 sin(0 {v_rf} {f_rf})
Rrf rf_src rf_in 50

* stimulus for the post script
.csparam v_rf_emf={v_rf}
.csparam f_rf_hz={f_rf}
.csparam f_lo_hz={f_lo}
.csparam f_if_hz={f_rf-f_lo}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(if_p) v(if_n) v(vdd) i(vdd) v(xdut.d_p) v(xdut.tail) v(xdut.s_p)

.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
* operating point at the nets between the cells; the device currents are in make oppoint
echo "op: v_d = $&v(xdut.d_p) v_if = $&v(if_p) v_tail = $&v(xdut.tail) v_source = $&v(xdut.s_p)"
wrdata chain_stimulus.dat v_rf_emf f_rf_hz f_lo_hz f_if_hz t_from_s t_to_s

run
let p_supply_mw = -1000*v(vdd)*i(vdd)
meas tran supply_mw avg p_supply_mw from=$&t_from_s to=$&t_to_s

let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata chain.dat v_if
.endc
