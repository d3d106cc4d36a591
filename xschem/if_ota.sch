v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -560 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -600 -520 0 0 {name=p_in_p lab=in_p}
C {devices/iopin.sym} -600 -480 0 0 {name=p_in_n lab=in_n}
C {devices/iopin.sym} -600 -440 0 0 {name=p_out_p lab=out_p}
C {devices/iopin.sym} -600 -400 0 0 {name=p_out_n lab=out_n}
C {devices/iopin.sym} -600 -360 0 0 {name=p_v_cm lab=v_cm}
C {devices/iopin.sym} -600 -320 0 0 {name=p_i_ota lab=i_ota}
C {devices/iopin.sym} -600 -280 0 0 {name=p_cmfb lab=cmfb}
C {sky130_fd_pr/nfet_01v8.sym} -200 -560 0 0 {name=mb0
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -590 0 1 {name=l1 sig_type=std_logic lab=i_ota}
C {devices/lab_pin.sym} -220 -560 0 0 {name=l2 sig_type=std_logic lab=i_ota}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -560 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit diode, 50 uA from bias} -160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -560 0 0 {name=mt1
L=0.5
W=192
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -590 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 100 -560 0 0 {name=l6 sig_type=std_logic lab=i_ota}
C {devices/lab_pin.sym} 140 -530 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -560 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8 units, 400 uA input tail} 160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -560 0 0 {name=mtc
L=0.5
W=96
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -590 0 1 {name=l9 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l10 sig_type=std_logic lab=i_ota}
C {devices/lab_pin.sym} 460 -530 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -560 0 1 {name=l12 sig_type=std_logic lab=vss}
T {4 units, 200 uA cmfb tail} 480 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -560 0 0 {name=msp
L=0.5
W=480
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -590 0 1 {name=l13 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l14 sig_type=std_logic lab=i_ota}
C {devices/lab_pin.sym} 780 -530 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -560 0 1 {name=l16 sig_type=std_logic lab=vss}
T {20 units, 1 mA, sinks i_fb with margin} 800 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -560 0 0 {name=msn
L=0.5
W=480
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -590 0 1 {name=l17 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l18 sig_type=std_logic lab=i_ota}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -560 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches msp} 1120 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -560 0 0 {name=m1p
L=0.25
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l21 sig_type=std_logic lab=o1_p}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l22 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 -560 0 1 {name=l24 sig_type=std_logic lab=vss}
T {lvt, tail stays saturated at low input cm} 1440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -340 0 0 {name=m1n
L=0.25
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l25 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} -220 -340 0 0 {name=l26 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} -180 -310 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -340 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches m1p} -160 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -340 0 0 {name=mlp
L=0.35
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -370 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l30 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 140 -310 0 1 {name=l31 sig_type=std_logic lab=o1_p}
C {devices/lab_pin.sym} 140 -340 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {m2p over 17, sets stage-2 current} 160 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -340 0 0 {name=mln
L=0.35
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l34 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 460 -310 0 1 {name=l35 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} 460 -340 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches mlp} 480 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 -340 0 0 {name=rgp
L=38.59
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l37 sig_type=std_logic lab=o1_p}
C {devices/lab_pin.sym} 760 -310 0 1 {name=l38 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 740 -340 0 0 {name=l39 sig_type=std_logic lab=vss}
T {38 kohm, stage-1 cm diode keeps the r_f cm path below unity; narrowest poly keeps it short} 800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -340 0 0 {name=rgn
L=38.59
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -370 0 1 {name=l40 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} 1080 -310 0 1 {name=l41 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1060 -340 0 0 {name=l42 sig_type=std_logic lab=vss}
T {matches rgp} 1120 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -340 0 0 {name=cgp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l43 sig_type=std_logic lab=o1_p}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l44 sig_type=std_logic lab=g1}
T {0.1 pF, g1 follows o1 above 70 MHz} 1440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -120 0 0 {name=cgn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -150 0 1 {name=l45 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} -200 -90 0 1 {name=l46 sig_type=std_logic lab=g1}
T {matches cgp} -160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -120 0 0 {name=mcp
L=0.5
W=36
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -150 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l48 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 140 -90 0 1 {name=l49 sig_type=std_logic lab=o1_p}
C {devices/lab_pin.sym} 140 -120 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {1.5x md1, cmfb share of stage-1 current} 160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -120 0 0 {name=mcn
L=0.5
W=36
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l52 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l53 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {matches mcp} 480 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -120 0 0 {name=m2p
L=0.35
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -120 0 0 {name=l56 sig_type=std_logic lab=o1_p}
C {devices/lab_pin.sym} 780 -90 0 1 {name=l57 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {lvt lifts o1 for the input pair at ss cold} 800 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -120 0 0 {name=m2n
L=0.35
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -150 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l60 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} 1100 -90 0 1 {name=l61 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {matches m2p} 1120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -120 0 0 {name=ccp model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -150 0 1 {name=l63 sig_type=std_logic lab=o1_p}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=l64 sig_type=std_logic lab=z_p}
T {1.2 pF miller} 1440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=ccn model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 70 0 1 {name=l65 sig_type=std_logic lab=o1_n}
C {devices/lab_pin.sym} -200 130 0 1 {name=l66 sig_type=std_logic lab=z_n}
T {matches ccp} -160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 100 0 0 {name=rzp
L=4.78
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 70 0 1 {name=l67 sig_type=std_logic lab=z_p}
C {devices/lab_pin.sym} 120 130 0 1 {name=l68 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 100 100 0 0 {name=l69 sig_type=std_logic lab=vss}
T {about 680 ohm nulling, 2.85 um poly as r_in} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 440 100 0 0 {name=rzn
L=4.78
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 70 0 1 {name=l70 sig_type=std_logic lab=z_n}
C {devices/lab_pin.sym} 440 130 0 1 {name=l71 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 420 100 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matches rzp} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 100 0 0 {name=mca
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 70 0 1 {name=l73 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 740 100 0 0 {name=l74 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 780 130 0 1 {name=l75 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} 780 100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {lvt at moderate inversion sets cm loop gain} 800 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 100 0 0 {name=mcb
L=0.5
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l77 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l78 sig_type=std_logic lab=v_cm}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l79 sig_type=std_logic lab=tailc}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l80 sig_type=std_logic lab=vss}
T {matches mca} 1120 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=md1
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l82 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l83 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {100 uA diode, pole near 500 MHz} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 320 0 0 {name=md2
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 290 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 320 0 0 {name=l86 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} -180 350 0 1 {name=l87 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} -180 320 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {matches md1} -160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 320 0 0 {name=rsp
L=23.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 290 0 1 {name=l89 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 120 350 0 1 {name=l90 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 100 320 0 0 {name=l91 sig_type=std_logic lab=vss}
T {24 kohm cm sense, narrowest poly} 160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 320 0 0 {name=rsn
L=23.9
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 290 0 1 {name=l92 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 440 350 0 1 {name=l93 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 420 320 0 0 {name=l94 sig_type=std_logic lab=vss}
T {matches rsp} 480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 320 0 0 {name=csp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 290 0 1 {name=l95 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 760 350 0 1 {name=l96 sig_type=std_logic lab=sense}
T {0.1 pF sense feedforward} 800 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 320 0 0 {name=csn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l97 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1080 350 0 1 {name=l98 sig_type=std_logic lab=sense}
T {matches csp} 1120 360 0 0 0.2 0.2 {}
