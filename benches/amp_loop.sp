amp_loop: differential and common-mode loop gain of the IF amplifier alone

.include amp_loop_cells.spice
.include amp_loop_params.spice

* The neighbours are ideal bench elements at the values of the chain at the run's corner: R_D from
* vdd and C_D across the drains, with the pair's dc current as a sink on each, the bias cell's
* current into the OTA's diode, and its IF common-mode reference.
Vdd vdd 0 {vdd}
Rd_p vdd d_p {r_d}
Rd_n vdd d_n {r_d}
Cd d_p d_n {c_d}
Ipair_p d_p 0 {i_pair}
Ipair_n d_n 0 {i_pair}
Iota vdd i_ota {i_ota}
Vcm v_cm_if 0 {v_cm_if}

Xamp vdd 0 d_p d_n ota_p ota_n if_p if_n v_cm_if i_ota cmfb if_amp

* wire loads as in mixer_top
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f
Cw_ifp if_p 0 40f
Cw_ifn if_n 0 40f

* if load
Rload if_p if_n 10k
Cload if_p if_n 2p

* loop breaking as in ota_loop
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
