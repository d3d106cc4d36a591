* oppoint: device operating point and gain budget of the chain, schematic netlists only

.include harness.spice

.param p_rf_dbm=-30 f_rf=2.42g f_lo=2.4g
.param v_rf='sqrt(8*50*1e-3*10**(p_rf_dbm/10))'
.param t_settle=50n t_window=100n t_step=5p

* rf through 50 ohm, as in chain
Vrf rf_src 0 sin(0 {v_rf} {f_rf})
Rrf rf_src rf_in 50

.csparam v_rf_emf={v_rf}
.csparam f_rf_hz={f_rf}
.csparam f_lo_hz={f_lo}
.csparam f_if_hz={f_rf-f_lo}
.csparam t_from_s={t_settle}
.csparam t_to_s={t_settle+t_window}

.save v(if_p) v(if_n) v(vdd) i(vdd) l.xdut.xcoils.lc1#branch
+ @m.xdut.xrf.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xrf.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xdut.xrf.xlo.lo_dn) v(xdut.xrf.xlo.lo_dp) v(xdut.v_g) v(xdut.v_cm_lo) v(xdut.d_p) v(xdut.xamp.x_p)

.tran {t_step} {t_settle+t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* quiescent point with the lo and rf at zero
op
let core_tail_ma = 1e3*@m.xdut.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
let lo_tail_ma = 1e3*@m.xdut.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[id]
let m1_vov_mv = 1e3*(@m.xdut.xrf.xcore.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xrf.xcore.xm1.msky130_fd_pr__nfet_01v8[vth])
let m2_vov_mv = 1e3*(@m.xdut.xrf.xcore.xm2.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xrf.xcore.xm2.msky130_fd_pr__nfet_01v8[vth])
let core_tail_sat_mv = 1e3*(@m.xdut.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let lo_tail_sat_mv = 1e3*(@m.xdut.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let ota_tail_sat_mv = 1e3*(@m.xdut.xamp.xota.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xota.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
let cmfb_tail_sat_mv = 1e3*(@m.xdut.xamp.xota.xmtc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xota.xmtc.msky130_fd_pr__nfet_01v8[vdsat])

* the OTA's output stage, worse side: sinks, drivers and the current through R_F towards the
* outputs, which the sinks carry on top of the drivers' current
let sink_p = @m.xdut.xamp.xota.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xota.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n = @m.xdut.xamp.xota.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let drive_p = @m.xdut.xamp.xota.xm2p.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xamp.xota.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let drive_n = @m.xdut.xamp.xota.xm2n.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xamp.xota.xm2n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let out_sink_sat_mv = 500*(sink_p + sink_n - abs(sink_p - sink_n))
let out_drive_sat_mv = 500*(drive_p + drive_n - abs(drive_p - drive_n))
let out_sink_ma = 1e3*@m.xdut.xamp.xota.xmsp.msky130_fd_pr__nfet_01v8[id]
let out_drive_ma = 1e3*@m.xdut.xamp.xota.xm2p.msky130_fd_pr__pfet_01v8_lvt[id]
let i_fb_p = -@r.xdut.xamp.xfb.xrf_p.x0.rbody[i]
let i_fb_n = -@r.xdut.xamp.xfb.xrf_n.x0.rbody[i]
let i_fb_ua = 5e5*(i_fb_p + i_fb_n + abs(i_fb_p - i_fb_n))
wrdata oppoint_op.dat core_tail_ma lo_tail_ma m1_vov_mv m2_vov_mv core_tail_sat_mv lo_tail_sat_mv ota_tail_sat_mv cmfb_tail_sat_mv out_sink_sat_mv out_drive_sat_mv out_sink_ma out_drive_ma i_fb_ua

* what the bias cell and the if feedback give the core, for core_leak
let i_core_ref_ua = 1e6*@m.xdut.xrf.xcore.xmd.msky130_fd_pr__nfet_01v8[id]
let i_lo_ref_ua = 1e6*@m.xdut.xrf.xlo.xmd.msky130_fd_pr__nfet_01v8[id]
let v_g_v = v(xdut.v_g)
let v_cm_lo_v = v(xdut.v_cm_lo)
let v_ota_in_v = v(xdut.xamp.x_p)
let r_in_ohm = (v(xdut.d_p) - v(xdut.xamp.x_p))/@r.xdut.xamp.xfb.xrin_p.x0.rbody[i]
wrdata oppoint_bias.dat i_core_ref_ua i_lo_ref_ua v_g_v v_cm_lo_v v_ota_in_v r_in_ohm
wrdata oppoint_stimulus.dat v_rf_emf f_rf_hz f_lo_hz f_if_hz t_from_s t_to_s

run
let p_supply_mw = -1000*v(vdd)*i(vdd)
let v_if = v(if_p) - v(if_n)
let i_m1 = @m.xdut.xrf.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let i_m2 = @m.xdut.xrf.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
let i_coil = l.xdut.xcoils.lc1#branch
let core_tail_sat = @m.xdut.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xrf.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let lo_tail_sat = @m.xdut.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xrf.xlo.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let lo_dn = v(xdut.xrf.xlo.lo_dn)
let lo_dp = v(xdut.xrf.xlo.lo_dp)
linearize v_if p_supply_mw i_m1 i_m2 i_coil core_tail_sat lo_tail_sat lo_dn lo_dp
wrdata oppoint.dat v_if p_supply_mw i_m1 i_m2 i_coil core_tail_sat lo_tail_sat lo_dn lo_dp
.endc
