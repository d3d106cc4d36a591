* T1 and the centre-tapped source coil, lumped models off the drawn core

.subckt passives rf_in s_p s_n tail vss
+ lp=0.8n ratio=4 lc=6n k_t1=0.8 k_coil=0.8 q=8 f_q=2.44g
.param omega_q={2*3.14159265*f_q}

* T1 antiphase: rf_in rising drives ct below tail
Lp rf_in p_loss {lp}
Rp p_loss vss {omega_q*lp/q}
Ls tail s_loss {ratio*lp}
Rs s_loss ct {omega_q*ratio*lp/q}
Kt1 Lp Ls {k_t1}

* source coil halves, series aiding for the LO
Lc1 s_p c1_loss {lc}
Rc1 c1_loss ct {omega_q*lc/q}
Lc2 ct c2_loss {lc}
Rc2 c2_loss s_n {omega_q*lc/q}
Kcoil Lc1 Lc2 {k_coil}
.ends passives
