ota_loop: differential and common-mode loop gain of the IF amplifier

.include ../spice/rf_core.spice
.include ../spice/passives.spice
.include ../spice/if_amp.spice

* supply and static code 10
Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {vdd}
Vsel0 ib_sel0 0 0

* rf and lo idle behind their source resistors
Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50

Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if 0 0 0 bias
Xrf vdd 0 rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail 0 passives
Xamp vdd 0 d_p d_n ota_p ota_n if_p if_n v_cm_if i_ota cmfb if_amp

* wire loads as in mixer_top: nets that leave rf_core, then the IF outputs
Cw_rf rf_in 0 40f
Cw_sp s_p 0 30f
Cw_sn s_n 0 30f
Cw_tail tail 0 30f
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f
Cw_ifp if_p 0 40f
Cw_ifn if_n 0 40f

* if load
Rload if_p if_n 10k
Cload if_p if_n 2p

* The differential loop is broken at the OTA outputs by Middlebrook's double injection,
* voltage then current, antisymmetric on the two sides. The CMFB senses the outputs inside
* if_amp, so the common-mode loop comes from Blackman's relation T = Z_open/Z_closed - 1 for
* the output common-mode impedance. Chold opens that loop at AC on the CMFB control port and
* leaves the operating point alone. Shorted outputs return nothing, so the short-circuit term is zero.
Vbrk_p if_p ota_p dc 0 ac 0
Vbrk_n if_n ota_n dc 0 ac 0
Iinj_p 0 if_p dc 0 ac 0
Iinj_n 0 if_n dc 0 ac 0
Chold cmfb 0 1e-21

.save v(d_p) v(if_p) v(if_n) v(ota_p) v(ota_n) i(vbrk_p) i(vbrk_n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let v_out_cm = (v(if_p)+v(if_n))/2
echo "op: v_d $&v(d_p) V, v_out_cm $&v_out_cm V, OTA output current $&i(vbrk_p) $&i(vbrk_n) A"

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
