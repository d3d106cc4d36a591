ota_loop: differential and common-mode loop gain of the IF amplifier

.include ../spice/rf_core.spice
.include ../spice/passives.spice
.include ../spice/if_feedback.spice

* supply and static code 10
Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {vdd}
Vsel0 ib_sel0 0 0

* rf and lo idle behind their source resistors
Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50

Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if bias
Xrf vdd 0 rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail 0 passives
Xfb d_p d_n x_p x_n if_p if_n 0 if_feedback
Xota vdd 0 x_p x_n ota_p ota_n v_cm_if i_ota if_ota

* wire loads as in mixer_top: nets that leave rf_core, then nets of the IF amplifier
Cw_rf rf_in 0 40f
Cw_sp s_p 0 30f
Cw_sn s_n 0 30f
Cw_tail tail 0 30f
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f
Cw_xp x_p 0 15f
Cw_xn x_n 0 15f
Cw_ifp if_p 0 40f
Cw_ifn if_n 0 40f

* if load
Rload if_p if_n 10k
Cload if_p if_n 2p

* The differential loop is broken at the OTA outputs by Middlebrook's double injection,
* voltage then current, antisymmetric on the two sides. The CMFB senses the outputs inside
* if_ota, so the common-mode loop comes from Blackman's relation T = Z_open/Z_closed - 1 for
* the output common-mode impedance. Chold opens that loop at AC on the CMFB control net and
* leaves the operating point alone. Shorted outputs return nothing, so the short-circuit term is zero.
Vbrk_p if_p ota_p dc 0 ac 0
Vbrk_n if_n ota_n dc 0 ac 0
Iinj_p 0 if_p dc 0 ac 0
Iinj_n 0 if_n dc 0 ac 0
Chold xota.cmfb 0 1e-21

.save v(d_p) v(x_p) v(x_n) v(if_p) v(if_n) v(ota_p) v(ota_n) i(vbrk_p) i(vbrk_n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let i_sink_p = @m.xota.xmsp.msky130_fd_pr__nfet_01v8[id]
let i_sink_n = @m.xota.xmsn.msky130_fd_pr__nfet_01v8[id]
let i_drive_p = @m.xota.xm2p.msky130_fd_pr__pfet_01v8_lvt[id]
let i_drive_n = @m.xota.xm2n.msky130_fd_pr__pfet_01v8_lvt[id]
let i_rf_p = i(vbrk_p)
let i_rf_n = i(vbrk_n)
let v_in_cm = (v(x_p)+v(x_n))/2
let v_out_cm = (v(if_p)+v(if_n))/2
echo "op: v_d $&v(d_p) V, v_in_cm $&v_in_cm V, v_out_cm $&v_out_cm V, I(R_F) $&i_rf_p $&i_rf_n A, sink $&i_sink_p $&i_sink_n A, drive $&i_drive_p $&i_drive_n A"

* saturation margins, worse side, of the output devices and tail sinks
let sat_sink_p = @m.xota.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let sat_sink_n = @m.xota.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let sat_drive_p = @m.xota.xm2p.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xota.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_drive_n = @m.xota.xm2n.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xota.xm2n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_sink_mv = 500*(sat_sink_p + sat_sink_n - abs(sat_sink_p - sat_sink_n))
let sat_drive_mv = 500*(sat_drive_p + sat_drive_n - abs(sat_drive_p - sat_drive_n))
let sat_tail_mv = 1000*(@m.xota.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_cmfb_tail_mv = 1000*(@m.xota.xmtc.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmtc.msky130_fd_pr__nfet_01v8[vdsat])
let i_fb_ma = 500*(i_rf_p + i_rf_n + abs(i_rf_p - i_rf_n))
let in_cm_v = v_in_cm
print sat_sink_mv sat_drive_mv sat_tail_mv sat_cmfb_tail_mv i_fb_ma in_cm_v

* differential loop, voltage injection
alter vbrk_p acmag=1
alter vbrk_n acmag=-1
ac dec 40 1e5 1e10
let t_v = -(v(ota_p)-v(ota_n))/(v(if_p)-v(if_n))

* differential loop, current injection
alter vbrk_p acmag=0
alter vbrk_n acmag=0
alter iinj_p acmag=1
alter iinj_n acmag=-1
ac dec 40 1e5 1e10
let i_break = -(i(vbrk_p)-i(vbrk_n))
let t_i = -i_break/(i_break+2)
let loop_dm = (ac1.t_v*t_i - 1)/(ac1.t_v + t_i + 2)

* common-mode output impedance, loop closed
alter iinj_n acmag=1
ac dec 40 1e5 1e10
let z_closed = v(if_p)+v(if_n)

* common-mode output impedance, loop held open
alter chold c=1
ac dec 40 1e5 1e10
let z_open = v(if_p)+v(if_n)
let loop_cm = z_open/ac3.z_closed - 1
let loop_dm = ac2.loop_dm
wrdata ota_loop.dat loop_dm loop_cm
.endc

.end
