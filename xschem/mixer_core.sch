v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=rf_in}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=g_bias}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=s_p}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=s_n}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=tail}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=d_p}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=d_n}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=i_core}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {1.5 mA on 8 fingers of 5 um, out of weak inversion at ff cold} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 20 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {matches M1} 60 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 0 0 0 {name=RD1 L=3.97 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 30 0 1 {name=l20 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {300 ohm, drains near 1.3 V with I_fb} 430 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 200 0 0 {name=RD2 L=3.97 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 230 0 1 {name=l23 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 380 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matches RD1} 430 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CD model=cap_mim_m3_1 W=24.75 L=24.75 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l25 sig_type=std_logic lab=d_p}
C {devices/lab_pin.sym} 800 30 0 1 {name=l26 sig_type=std_logic lab=d_n}
T {2.5 pF in two units across drains, IF pole and LO filter} 830 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CM model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l27 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 800 230 0 1 {name=l28 sig_type=std_logic lab=vss}
T {3.2 pF in four 20 um units, L-match with T1 leakage} 830 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CIN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l29 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 800 430 0 1 {name=l30 sig_type=std_logic lab=g}
T {0.8 pF, gate share of the RF drive} 830 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 400 0 0 {name=RG L=10.04 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l31 sig_type=std_logic lab=g_bias}
C {devices/lab_pin.sym} 400 430 0 1 {name=l32 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {about 5 kohm, keeps RF off the bias line} 430 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l34 sig_type=std_logic lab=g_bias}
C {devices/lab_pin.sym} 800 630 0 1 {name=l35 sig_type=std_logic lab=vss}
T {1.8 pF, bias line at RF ground} 830 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT L=0.5 W=320 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l37 sig_type=std_logic lab=i_core}
C {devices/lab_pin.sym} 20 430 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l39 sig_type=std_logic lab=vss}
T {64 units of MD: 3.0 mA, vdsat near 0.17 V} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MD L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l40 sig_type=std_logic lab=i_core}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 sig_type=std_logic lab=i_core}
C {devices/lab_pin.sym} 20 630 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l43 sig_type=std_logic lab=vss}
T {unit diode, 50 uA from bias} 60 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 830 0 1 {name=l45 sig_type=std_logic lab=vss}
T {0.5 pF, series-tunes the secondary loop} 830 790 0 0 0.25 0.25 {}
