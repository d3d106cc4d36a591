bias_start: bias start-up from 0 V with the whole chain as its load

.include ../spice/rf_core.spice
.include ../spice/mixer_top.spice

* code 10, powered up, RF and LO idle behind their source resistors, IF load
Xtop vdd 0 rf_in lo_p lo_n if_p if_n vdd 0 0 mixer_top
Vsupply vdd 0 PWL(0 {start} {ramp} {vdd})
Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50
Rif if_p if_n 10k
Cif if_p if_n 2p

* run selection
* mode 0 ramps the supply from 0 V, where every node sits at 0 V anyway, so its .ic holds nothing
* mode 1 holds both gate lines near their working values while the operating point is found
* mode 2 holds them at their rails, the loop's zero-current solution whatever the start-up does,
* and its first sample gives the reference current of that degenerate state
.param mode=0 ramp=10n
.param start={mode == 0 ? 0 : vdd}
.param pg_start={mode == 1 ? vdd-1.2 : (mode == 2 ? vdd : 0)}
.param ng_start={mode == 1 ? 0.85 : 0}
.ic v(xtop.xbias.pg)={pg_start} v(xtop.xbias.ng)={ng_start}

.save @m.xtop.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xtop.xbias.xmst.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames

tran 10n 10.01u
let iref = @m.xtop.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xtop.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
wrdata bias_start_ramp_10n.dat iref istart

alterparam ramp=1u
reset
tran 10n 11u
let iref = @m.xtop.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xtop.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
wrdata bias_start_ramp_1u.dat iref istart

alterparam ramp=100u
reset
tran 100n 110u
let iref = @m.xtop.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xtop.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
wrdata bias_start_ramp_100u.dat iref istart

alterparam mode=1
reset
tran 10n 10u
let iref = @m.xtop.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xtop.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
wrdata bias_start_forced.dat iref istart

alterparam mode=2
reset
tran 1n 2n
let iref = @m.xtop.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let istart = @m.xtop.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
wrdata bias_start_zero.dat iref istart
.endc

.end
