* noise_states: noise with the LO stopped at points of its cycle, at the IF and at both RF sidebands

.include harness.spice

* The phasors of the LO at the pair's sources and the drains' mean come from noise_lo, through
* scripts/noise.tcl.
.param f_lo=2.4g f_rf=2.42g states=8
.param sp_dc=0 sp_re=0 sp_im=0 sn_dc=0 sn_re=0 sn_im=0 dp_dc=0 dn_dc=0

Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50

* Each state is held at the sources through chokes, which pass nothing at the IF or RF. The LO
* sources take the same point of their cycle, which stops at the buffer's input coupling.
Vhold_p hold_p 0 dc 0
Lhold_p hold_p xdut.s_p 1
Vhold_n hold_n 0 dc 0
Lhold_n hold_n xdut.s_n 1

* C_D and the IF amplifier's loop keep the drains at their mean over the cycle, so they are held
* there too. Left free, each state would steer the whole tail into one drain and drive the IF
* amplifier out of its range.
Vhold_dp hold_dp 0 dc {dp_dc}
Lhold_dp hold_dp xdut.d_p 1
Vhold_dn hold_dn 0 dc {dn_dc}
Lhold_dn hold_dn xdut.d_n 1

.csparam f_lo_hz={f_lo}
.csparam f_rf_hz={f_rf}
.csparam f_if_hz={f_rf-f_lo}
.csparam f_image_hz={2*f_lo-f_rf}
.csparam states_count={states}
.csparam v_lo_v={v_lo}
.csparam sp_dc_v={sp_dc}
.csparam sp_re_v={sp_re}
.csparam sp_im_v={sp_im}
.csparam sn_dc_v={sn_dc}
.csparam sn_re_v={sn_re}
.csparam sn_im_v={sn_im}

.options sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata noise_states_stimulus.dat f_lo_hz f_rf_hz f_if_hz f_image_hz states_count v_lo_v
let pi_value = 3.14159265358979
let k = 0
while k < states_count
    let theta = 2 * pi_value * (k + 0.5) / states_count
    let hold_p = sp_dc_v + sp_re_v * cos(theta) - sp_im_v * sin(theta)
    let hold_n = sn_dc_v + sn_re_v * cos(theta) - sn_im_v * sin(theta)
    let lo = v_lo_v * sin(theta)
    alter vhold_p dc = $&hold_p
    alter vhold_n dc = $&hold_n
    alter vlop dc = $&lo
    alter vlon dc = -$&lo
    op
    echo "state $&k: theta = $&theta s_p = $&v(xdut.s_p) s_n = $&v(xdut.s_n) d_p = $&v(xdut.d_p) if = $&v(if_p) $&v(if_n)"
    destroy all
    noise v(if_p, if_n) vrf lin 1 $&f_if_hz $&f_if_hz 1
    setplot noise1
    wrdata noise_if_$&k all
    destroy all
    noise v(xdut.d_p, xdut.d_n) vrf lin 2 $&f_image_hz $&f_rf_hz 1
    setplot noise1
    wrdata noise_rf_$&k all
    destroy all
    let k = k + 1
end
echo "states_run = $&k"
.endc
