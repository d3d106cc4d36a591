* pd_wake: wake-up after three releases of the power-down pin, no rf and no lo

.include ../spice/rf_core.spice
.include ../spice/passives.spice
.include ../spice/if_amp.spice

* on from the operating point until t_first, then three times off for t_off and on for t_on
.param t_first=1u t_off=3u t_on=12u t_edge=5n
.param release1={t_first+t_off}
.param release2={release1+t_on+t_off}
.param release3={release2+t_on+t_off}

* bias code pins, 10 unless a row sets another code
.param code1=1 code0=0
Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}
Vpd pd 0 PWL(0 0 {t_first} 0 {t_first+t_edge} {vdd}
+ {release1} {vdd} {release1+t_edge} 0 {release1+t_on} 0 {release1+t_on+t_edge} {vdd}
+ {release2} {vdd} {release2+t_edge} 0 {release2+t_on} 0 {release2+t_on+t_edge} {vdd}
+ {release3} {vdd} {release3+t_edge} 0)

* rf and lo ports idle behind their source resistors
Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50

* The chain of mixer_top is placed block by block, so that the reference currents pass through
* bench sources between the bias cell's ports and the mirrors they feed.
Xbias vdd 0 ib_sel1 ib_sel0 ref_core ref_lo ref_ota v_g v_cm_lo v_cm_if pd 0 0 bias
Vref_core ref_core i_core 0
Vref_lo ref_lo i_lo 0
Vref_ota ref_ota i_ota 0
Xrf vdd 0 rf_in lo_p lo_n s_p s_n tail d_p d_n v_g i_core i_lo v_cm_lo rf_core
Xcoils rf_in s_p s_n tail 0 passives
Xamp vdd 0 d_p d_n if_p if_n if_p if_n v_cm_if i_ota cmfb if_amp

* wire loads as in mixer_top: nets that leave rf_core, then the IF outputs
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

.csparam t_first_s={t_first}
.csparam t_on_s={t_on}
.csparam release1_s={release1}
.csparam release2_s={release2}
.csparam release3_s={release3}

.save i(vref_core) i(vref_lo) i(vref_ota) v(v_g) v(v_cm_lo) v(v_cm_if) v(d_p) v(d_n) v(if_p) v(if_n)
* Gear integration, because the trapezoidal rule leaves a point-to-point ringing of about
* 0.5 percent on the bench sources' currents into the tail gates once the step grows.
.options method=gear
.tran 10n {release3+t_on} 0 20n

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pd_wake_stimulus.dat t_first_s t_on_s release1_s release2_s release3_s
run
let i_core = i(vref_core)
let i_lo = i(vref_lo)
let i_ota = i(vref_ota)
let if_cm = (v(if_p) + v(if_n)) / 2
wrdata pd_wake.dat i_core i_lo i_ota v(v_g) v(v_cm_lo) v(v_cm_if) v(d_p) v(d_n) if_cm
.endc

.end
