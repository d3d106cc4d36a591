bias_ramp: start-up of the bias cell alone from 0 V

.include bias_ramp_cells.spice
.include bias_ramp_params.spice

* run selection as in bias_start
* mode 0 ramps the supply from 0 V
* mode 1 starts with the supply up and the reference's foot pulled below vss for its first 200 ns,
* which turns the loop on whatever the start-up does
* mode 2 holds pd high, the loop's zero-current state
.param mode=0 ramp=10n kick=-0.8
.param start={mode == 0 ? 0 : vdd}
.param foot={mode == 1 ? kick : 0}
.param down={mode == 2 ? vdd : 0}

* code 10; each mirror output into a source at its diode's V_GS in the chain at this corner
Vsupply vdd 0 PWL(0 {start} {ramp} {vdd})
Vsel1 ib_sel1 0 {vdd}
Vsel0 ib_sel0 0 0
Vpd pd 0 {down}
Vcore i_core 0 {v_core}
Vlo i_lo 0 {v_lo}
Vota i_ota 0 {v_ota}
Cg v_g 0 1p

Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if pd vss_start vss_ref bias
Vstart vss_start 0 0
Vref vss_ref 0 PWL(0 {foot} 200n {foot} 300n 0)

.save i(vref) i(vstart)

.control
set wr_singlescale
set wr_vecnames

tran 10n 10.01u
let iref = i(vref)
let istart = i(vstart)
wrdata bias_ramp_ramp_10n.dat iref istart

alterparam ramp=1u
reset
tran 10n 11u
let iref = i(vref)
let istart = i(vstart)
wrdata bias_ramp_ramp_1u.dat iref istart

alterparam ramp=100u
reset
tran 100n 110u
let iref = i(vref)
let istart = i(vstart)
wrdata bias_ramp_ramp_100u.dat iref istart

alterparam mode=1
reset
tran 10n 10u
let iref = i(vref)
let istart = i(vstart)
wrdata bias_ramp_forced.dat iref istart

alterparam mode=2
reset
tran 1n 2n
let iref = i(vref)
let istart = i(vstart)
wrdata bias_ramp_zero.dat iref istart
.endc

.end
