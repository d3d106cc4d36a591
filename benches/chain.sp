* chain: conversion at 20 MHz IF and supply power

.include harness.spice

.param p_rf_dbm=-30 f_rf=2.42g f_lo=2.4g
.param v_rf='sqrt(8*50*1e-3*10**(p_rf_dbm/10))'
.param t_settle=50n t_window=100n t_step=5p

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

.save v(if_p) v(if_n) v(vdd) i(vdd) v(xdut.d_p) v(xdut.x_p) v(xdut.tail) v(xdut.s_p)

.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

op
* operating point: drains, OTA input common mode, the current through R_F towards the OTA output,
* and the OTA output sink and source (the sink carries the source plus I(R_F))
let i_rf_ua = -1e6*@r.xdut.xfb.xrf_p.rbody[i]
let i_out_sink_ma = 1e3*@m.xdut.xota.xmsp.msky130_fd_pr__nfet_01v8[id]
let i_out_source_ma = 1e3*@m.xdut.xota.xm2p.msky130_fd_pr__pfet_01v8_lvt[id]
echo "op: v_d = $&v(xdut.d_p) v_ota_in = $&v(xdut.x_p) i_rf_ua = $&i_rf_ua i_out_sink_ma = $&i_out_sink_ma i_out_source_ma = $&i_out_source_ma v_if = $&v(if_p)"
echo "op: v_tail = $&v(xdut.tail) v_source = $&v(xdut.s_p)"
wrdata chain_stimulus.dat v_rf_emf f_rf_hz f_lo_hz f_if_hz t_from_s t_to_s

run
let p_supply_mw = -1000*v(vdd)*i(vdd)
meas tran supply_mw avg p_supply_mw from=$&t_from_s to=$&t_to_s

let v_if = v(if_p) - v(if_n)
linearize v_if
wrdata chain.dat v_if
.endc
