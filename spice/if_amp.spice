* IF amplifier, one drawn cell: if_ota inside its feedback network
* The OTA outputs and the feedback ends are separate ports, joined at the level above, so that a
* bench can break the loop between them; cmfb is the CMFB control, a port for the same reason.

.subckt if_amp vdd vss d_p d_n out_p out_n fb_p fb_n v_cm i_ota cmfb
Xfb d_p d_n x_p x_n fb_p fb_n vss if_feedback
Xota vdd vss x_p x_n out_p out_n v_cm i_ota cmfb if_ota
.ends if_amp
