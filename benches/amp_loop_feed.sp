amp_loop_feed: the chain's operating point that amp_loop's bench elements stand in for, schematic only

.include ../spice/rf_core.spice
.include ../spice/passives.spice
.include ../spice/if_amp.spice

* ota_loop's circuit with the loop closed and the LO off
Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {vdd}
Vsel0 ib_sel0 0 0
Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50

Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota_bias v_g v_cm_lo v_cm_if 0 0 0 bias
Xrf vdd 0 rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail 0 passives
Vota i_ota_bias i_ota 0
Vfb_p d_p pin_p 0
Vfb_n d_n pin_n 0
Xamp vdd 0 pin_p pin_n if_p if_n if_p if_n v_cm_if i_ota cmfb if_amp

Cw_rf rf_in 0 40f
Cw_sp s_p 0 30f
Cw_sn s_n 0 30f
Cw_tail tail 0 30f
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f
Cw_ifp if_p 0 40f
Cw_ifn if_n 0 40f
Rload if_p if_n 10k
Cload if_p if_n 2p

.control
option numdgt=8
op
* R_D runs from d_p to vdd, so its body current is negative
let i_ota_ua = 1e6*i(vota)
let v_cm_if_v = v(v_cm_if)
let v_d_v = v(d_p)
let i_fb_ua = 1e6*(i(vfb_p)+i(vfb_n))/2
let i_pair_ua = 1e6*(@m.xrf.xcore.xm1.msky130_fd_pr__nfet_01v8[id]+@m.xrf.xcore.xm2.msky130_fd_pr__nfet_01v8[id])/2
let r_d_ohm = (v(vdd)-v(d_p))/(-@r.xrf.xcore.xrd1.x0.rbody[i])
let c_d_pf = 1e12*@c.xrf.xcore.xcd.c1[capacitance]
let v_out_cm_v = (v(if_p)+v(if_n))/2
echo "i_ota_ua = $&i_ota_ua"
echo "v_cm_if_v = $&v_cm_if_v"
echo "v_d_v = $&v_d_v"
echo "i_fb_ua = $&i_fb_ua"
echo "i_pair_ua = $&i_pair_ua"
echo "r_d_ohm = $&r_d_ohm"
echo "c_d_pf = $&c_d_pf"
echo "v_out_cm_v = $&v_out_cm_v"
.endc

.end
