bias_start: bias start-up from 0 V with the whole chain as its load

.include ../spice/rf_core.spice
.include ../spice/passives.spice
.include ../spice/if_amp.spice

* run selection
* mode 0 ramps the supply from 0 V
* mode 1 starts with the supply up and the reference's foot pulled below vss for its first 200 ns,
* which turns the loop on whatever the start-up does, so the run ends in the on state
* mode 2 holds pd high, the loop's zero-current state, and its first sample gives that state's
* reference current
.param mode=0 ramp=10n kick=-0.8
.param start={mode == 0 ? 0 : vdd}
.param foot={mode == 1 ? kick : 0}
.param down={mode == 2 ? vdd : 0}

* code 10, RF and LO idle behind their source resistors, IF load
Vsupply vdd 0 PWL(0 {start} {ramp} {vdd})
Vsel1 ib_sel1 0 {vdd}
Vsel0 ib_sel0 0 0
Vpd pd 0 {down}
Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50
Rif if_p if_n 10k
Cif if_p if_n 2p

* The chain of mixer_top is placed block by block, so that the reference current and the start-up
* current leave the bias cell through bench sources at its own vss pins.
Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if pd vss_start vss_ref bias
Vstart vss_start 0 0
Vref vss_ref 0 PWL(0 {foot} 200n {foot} 300n 0)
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

.save i(vref) i(vstart)

.control
set wr_singlescale
set wr_vecnames

tran 10n 10.01u
let iref = i(vref)
let istart = i(vstart)
wrdata bias_start_ramp_10n.dat iref istart

alterparam ramp=1u
reset
tran 10n 11u
let iref = i(vref)
let istart = i(vstart)
wrdata bias_start_ramp_1u.dat iref istart

alterparam ramp=100u
reset
tran 100n 110u
let iref = i(vref)
let istart = i(vstart)
wrdata bias_start_ramp_100u.dat iref istart

alterparam mode=1
reset
tran 10n 10u
let iref = i(vref)
let istart = i(vstart)
wrdata bias_start_forced.dat iref istart

alterparam mode=2
reset
tran 1n 2n
let iref = i(vref)
let istart = i(vstart)
wrdata bias_start_zero.dat iref istart
.endc

.end
