v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=lo_p}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=lo_n}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=s_p}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=s_n}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=v_cm_lo}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=i_lo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CAC1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=gp}
T {5 pF in four 25 um units, under 15 ohm at 2.4 GHz} 830 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CAC2 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l11 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 800 230 0 1 {name=l12 sig_type=std_logic lab=gn}
T {matches CAC1} 830 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 0 0 0 {name=RT1A L=0.52 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 400 30 0 1 {name=l14 sig_type=std_logic lab=v_cm_lo}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {two 102 ohm legs, half of the 100 ohm termination, 0.52 um so the drawn body stays over 0.35 um} 430 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 0 0 0 {name=RT1B L=0.52 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l47 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 300 30 0 1 {name=l48 sig_type=std_logic lab=v_cm_lo}
C {devices/lab_pin.sym} 280 0 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 200 0 0 {name=RT2A L=0.52 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l16 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 400 230 0 1 {name=l17 sig_type=std_logic lab=v_cm_lo}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {matches RT1A, RT1B} 430 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 200 0 0 {name=RT2B L=0.52 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l50 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 300 230 0 1 {name=l51 sig_type=std_logic lab=v_cm_lo}
C {devices/lab_pin.sym} 280 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l19 sig_type=std_logic lab=v_cm_lo}
C {devices/lab_pin.sym} 800 430 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1.8 pF, termination midpoint at RF ground} 830 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=250 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=lo_dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 sig_type=std_logic lab=lo_tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {switches 7.3 mA on 0.45 V differential drive, wide so that it switches fully} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=0.15 W=250 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=lo_dp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=lo_tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches M3} 60 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 400 0 0 {name=RL1A L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 430 0 1 {name=l30 sig_type=std_logic lab=lo_dn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l31 sig_type=std_logic lab=vss}
T {two 329 ohm legs, 164 ohm, 0.6 V drop at 3.6 mA, 0.9 V drain floor at ss hot, 1.71 V and code 11} 430 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 400 0 0 {name=RL1B L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 430 0 1 {name=l54 sig_type=std_logic lab=lo_dn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 600 0 0 {name=RL2A L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 630 0 1 {name=l33 sig_type=std_logic lab=lo_dp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=vss}
T {matches RL1A, RL1B} 430 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 600 0 0 {name=RL2B L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 630 0 1 {name=l57 sig_type=std_logic lab=lo_dp}
C {devices/lab_pin.sym} 280 600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT L=0.5 W=760 nf=152 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 sig_type=std_logic lab=lo_tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 sig_type=std_logic lab=i_lo}
C {devices/lab_pin.sym} 20 430 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {152 units of MD: 7.3 mA, the least that holds IIP3 at ss cold} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MD L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=i_lo}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=i_lo}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {unit diode, 50 uA from bias} 60 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CLO1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l43 sig_type=std_logic lab=lo_dn}
C {devices/lab_pin.sym} 800 630 0 1 {name=l44 sig_type=std_logic lab=s_p}
T {5 pF in four 25 um units, LO current into the source of M1} 830 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CLO2 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l45 sig_type=std_logic lab=lo_dp}
C {devices/lab_pin.sym} 800 830 0 1 {name=l46 sig_type=std_logic lab=s_n}
T {mirror of CLO1} 830 790 0 0 0.25 0.25 {}
