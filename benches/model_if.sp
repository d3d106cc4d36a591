* model_if: transimpedance and third-order term of the IF amplifier, driven at the drain pins

* defaults that the header of a row with other points replaces
.param code1=1 code0=0
.include model_cells.spice
.include model_pins.spice

.include model_if_params.spice

.param f_a=20meg f_b=30meg
.param if_sign=1
.options reltol=1e-5

Vdd vdd 0 {vdd}
Vsel1 ib_sel1 0 {code1*vdd}
Vsel0 ib_sel0 0 {code0*vdd}

Xbias vdd 0 ib_sel1 ib_sel0 i_core i_lo i_ota v_g v_cm_lo v_cm_if 0 0 0 bias

* the core's and LO buffer's bias inputs, held near the V_GS of their diodes
Vcore i_core 0 0.75
Vlo i_lo 0 0.75

* drain pins as mixer_core drives them: R_D and C_D, the core's dc level through a choke, and
* the differential signal current
xrd_p d_p vdd 0 sky130_fd_pr__res_high_po_5p73 l=3.97
xrd_n d_n vdd 0 sky130_fd_pr__res_high_po_5p73 l=3.97
xcd d_p d_n sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75 mf=2 m=2
Lhold_p d_p hold_p 1
Lhold_n d_n hold_n 1
Vhold_p hold_p 0 {v_pin_p}
Vhold_n hold_n 0 {v_pin_n}
Cw_dp d_p 0 25f
Cw_dn d_n 0 25f
Isig_a d_n d_p dc 0 ac 1 sin(0 {if_sign*i_tone} {f_a})
Isig_b d_n d_p dc 0 sin(0 {if_sign*i_tone} {f_b})

* pin currents into if_feedback
Vsense_p d_p pin_p 0
Vsense_n d_n pin_n 0
Xamp vdd 0 pin_p pin_n if_p if_n if_p if_n v_cm_if i_ota cmfb if_amp
Cw_ifp if_p 0 40f
Cw_ifn if_n 0 40f
Rload if_p if_n 10k
Cload if_p if_n 2p

* The same drain network loaded as model_core loads it, R_in into a held virtual ground, driven
* by the same ac current. Its pin current is the one that g_c is fitted against, so the
* amplifier's transimpedance is referred to it, not to the pin current of the amplifier's own
* input, which its loop lets fall with frequency.
xrd_rp r_p vdd 0 sky130_fd_pr__res_high_po_5p73 l=3.97
xrd_rn r_n vdd 0 sky130_fd_pr__res_high_po_5p73 l=3.97
xcd_r r_p r_n sky130_fd_pr__cap_mim_m3_1 w=24.75 l=24.75 mf=2 m=2
Lhold_rp r_p hold_p 1
Lhold_rn r_n hold_n 1
Cw_rp r_p 0 25f
Cw_rn r_n 0 25f
Iref r_n r_p dc 0 ac 1
Vref_p r_p rpin_p 0
Vref_n r_n rpin_n 0
xrin_rp rpin_p vg_p 0 sky130_fd_pr__res_high_po_2p85 l=4.88
xrin_rn rpin_n vg_n 0 sky130_fd_pr__res_high_po_2p85 l=4.88
xrf_rp vg_p out_cm 0 sky130_fd_pr__res_high_po_2p85 l=13.93
xrf_rn vg_n out_cm 0 sky130_fd_pr__res_high_po_2p85 l=13.93
Ecm out_cm 0 v_cm_if 0 1
Cvg_p vg_p 0 1u
Cvg_n vg_n 0 1u

.csparam analysis_ac={analysis_ac}

.save v(if_p) v(if_n) i(Vsense_p) i(Vsense_n) i(Vref_p) i(Vref_n)
.tran {t_step} {t_settle+2*t_window} 0 {t_step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

if analysis_ac > 0
* drive-referred, pin-referred and fit-referred transimpedances, on a log grid and at the tones
  ac dec 20 1meg 1g
  let z_drive = v(if_p) - v(if_n)
  let z_pin = z_drive / ((i(Vsense_p) - i(Vsense_n))/2)
  let z_t = z_drive / ((i(Vref_p) - i(Vref_n))/2)
  wrdata model_if_ac.dat z_drive z_pin z_t
  ac lin 7 20meg 80meg
  let z_drive = v(if_p) - v(if_n)
  let z_t = z_drive / ((i(Vref_p) - i(Vref_n))/2)
  wrdata model_if_tones.dat z_drive z_t
else
* two tones at IF, normal and flipped
  run
  let v_if = v(if_p) - v(if_n)
  linearize v_if
  wrdata model_if_normal.dat v_if

  alterparam if_sign=-1
  reset
  run
  let v_if = v(if_p) - v(if_n)
  linearize v_if
  wrdata model_if_flipped.dat v_if
end
.endc
