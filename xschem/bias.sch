v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=ib_sel1}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=ib_sel0}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=i_core}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=i_lo}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=i_ota}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=v_g}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=v_cm_lo}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=v_cm_if}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=pd}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=vss_start}
C {devices/iopin.sym} -400 280 0 0 {name=p13 lab=vss_ref}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=2
W=8
nf=8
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {matches MP2} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2
L=2
W=8
nf=8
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {10 uA, 1.25 uA per 1 um finger} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1
L=2
W=16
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {moderate inversion, less spread with mobility} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2
L=2
W=64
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {four units, K = 4} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 220 400 0 0 {name=RREF
W=1
L=49.4
model=res_generic_nd
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 220 430 0 1 {name=l18 sig_type=std_logic lab=vss_ref}
C {devices/lab_pin.sym} 200 400 0 0 {name=l19 sig_type=std_logic lab=vss}
T {n diffusion, about 6 kohm, its tc offsets the mobility; its foot vss_ref carries the reference current} 180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MSP
L=20
W=0.42
nf=1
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l22 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 520 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA, gate on pd so it is off in power-down} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MSX
L=1
W=4
nf=1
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l24 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 480 200 0 0 {name=l25 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 520 230 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l27 sig_type=std_logic lab=vss}
T {pulls xs low once ng rises, wide for the low ng of MN1} 460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MST
L=1
W=0.42
nf=1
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
C {devices/lab_pin.sym} 720 170 0 1 {name=l28 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 680 200 0 0 {name=l29 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 720 230 0 1 {name=l30 sig_type=std_logic lab=vss_start}
C {devices/lab_pin.sym} 720 200 0 1 {name=l31 sig_type=std_logic lab=vss}
T {start-up device, off once running, its current leaves through vss_start} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MIP0
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l33 sig_type=std_logic lab=ib_sel0}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l34 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {inverter} 960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MIN0
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l36 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l37 sig_type=std_logic lab=ib_sel0}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MTN0
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l40 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l41 sig_type=std_logic lab=ib_sel0}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l42 sig_type=std_logic lab=pg0}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l43 sig_type=std_logic lab=vss}
T {passes pg to the switched legs} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MTP0
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l44 sig_type=std_logic lab=pg0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l45 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l46 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {transmission gate} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MOFF0
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l49 sig_type=std_logic lab=ib_sel0}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l50 sig_type=std_logic lab=pg0}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {holds the legs off} 1360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MIP1
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l53 sig_type=std_logic lab=ib_sel1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l54 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {inverter} 1660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MIN1
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1720 170 0 1 {name=l56 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l57 sig_type=std_logic lab=ib_sel1}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MTN1
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1920 170 0 1 {name=l60 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l61 sig_type=std_logic lab=ib_sel1}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l62 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {passes pg to the switched legs} 1860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MTP1
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l64 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l65 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l66 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {transmission gate} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MOFF1
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l69 sig_type=std_logic lab=ib_sel1}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l70 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {holds the legs off} 2060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MCORE0
L=2
W=28
nf=28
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l73 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 730 0 1 {name=l74 sig_type=std_logic lab=i_core}
C {devices/lab_pin.sym} 20 700 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {35 uA, 70 percent} -40 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MCORE1
L=2
W=6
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
C {devices/lab_pin.sym} 220 670 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 700 0 0 {name=l77 sig_type=std_logic lab=pg0}
C {devices/lab_pin.sym} 220 730 0 1 {name=l78 sig_type=std_logic lab=i_core}
C {devices/lab_pin.sym} 220 700 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {15 percent on ib_sel0} 160 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MCORE2
L=2
W=12
nf=12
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
C {devices/lab_pin.sym} 420 670 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 700 0 0 {name=l81 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 420 730 0 1 {name=l82 sig_type=std_logic lab=i_core}
C {devices/lab_pin.sym} 420 700 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {30 percent on ib_sel1} 360 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MLO0
L=2
W=28
nf=28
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
C {devices/lab_pin.sym} 720 670 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 700 0 0 {name=l85 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 720 730 0 1 {name=l86 sig_type=std_logic lab=i_lo}
C {devices/lab_pin.sym} 720 700 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {35 uA, 70 percent} 660 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MLO1
L=2
W=6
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
C {devices/lab_pin.sym} 920 670 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l89 sig_type=std_logic lab=pg0}
C {devices/lab_pin.sym} 920 730 0 1 {name=l90 sig_type=std_logic lab=i_lo}
C {devices/lab_pin.sym} 920 700 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {15 percent on ib_sel0} 860 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MLO2
L=2
W=12
nf=12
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
C {devices/lab_pin.sym} 1120 670 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l93 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l94 sig_type=std_logic lab=i_lo}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {30 percent on ib_sel1} 1060 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MOTA
L=2
W=40
nf=40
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
C {devices/lab_pin.sym} 1420 670 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l97 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l98 sig_type=std_logic lab=i_ota}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {50 uA at every code} 1360 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MREP0
L=2
W=42
nf=42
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
C {devices/lab_pin.sym} 20 1070 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l101 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l102 sig_type=std_logic lab=v_g}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {70 percent of 75 uA} -40 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MREP1
L=2
W=9
nf=9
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
C {devices/lab_pin.sym} 220 1070 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l105 sig_type=std_logic lab=pg0}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l106 sig_type=std_logic lab=v_g}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {15 percent} 160 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MREP2
L=2
W=18
nf=18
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
C {devices/lab_pin.sym} 420 1070 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l109 sig_type=std_logic lab=pg1}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l110 sig_type=std_logic lab=v_g}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {30 percent} 360 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MREP
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 620 1270 0 1 {name=l112 sig_type=std_logic lab=v_g}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l113 sig_type=std_logic lab=v_g}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l114 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l115 sig_type=std_logic lab=vss}
T {density of M1/M2} 560 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 1500 0 0 {name=RREP
W=1.41
L=19.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l116 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1500 0 0 {name=l118 sig_type=std_logic lab=vss}
T {about 4.7 kohm at the kit width of 1.41 um, source near 0.35 V} 580 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1700 0 0 {name=RCMLO0
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l119 sig_type=std_logic lab=cmlo_top}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l120 sig_type=std_logic lab=cmlo_t1}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 1700 0 0 {name=RCMLO1
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l122 sig_type=std_logic lab=cmlo_t1}
C {devices/lab_pin.sym} 120 1730 0 1 {name=l123 sig_type=std_logic lab=cmlo_t2}
C {devices/lab_pin.sym} 100 1700 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 1700 0 0 {name=RCMLO2
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1670 0 1 {name=l125 sig_type=std_logic lab=cmlo_t2}
C {devices/lab_pin.sym} 240 1730 0 1 {name=l126 sig_type=std_logic lab=v_cm_lo}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1700 0 0 {name=RCMLO3
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1670 0 1 {name=l128 sig_type=std_logic lab=v_cm_lo}
C {devices/lab_pin.sym} 360 1730 0 1 {name=l129 sig_type=std_logic lab=cmlo_b}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1700 0 0 {name=RCMLO4
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1670 0 1 {name=l131 sig_type=std_logic lab=cmlo_b}
C {devices/lab_pin.sym} 480 1730 0 1 {name=l132 sig_type=std_logic lab=cmlo_b0}
C {devices/lab_pin.sym} 460 1700 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1700 0 0 {name=RCMLO5
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1670 0 1 {name=l134 sig_type=std_logic lab=cmlo_b0}
C {devices/lab_pin.sym} 600 1730 0 1 {name=l135 sig_type=std_logic lab=cmlo_b1}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1700 0 0 {name=RCMLO6
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1670 0 1 {name=l137 sig_type=std_logic lab=cmlo_b1}
C {devices/lab_pin.sym} 720 1730 0 1 {name=l138 sig_type=std_logic lab=cmlo_b2}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1700 0 0 {name=RCMLO7
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1670 0 1 {name=l140 sig_type=std_logic lab=cmlo_b2}
C {devices/lab_pin.sym} 840 1730 0 1 {name=l141 sig_type=std_logic lab=cmlo_b3}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1700 0 0 {name=RCMLO8
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 1670 0 1 {name=l143 sig_type=std_logic lab=cmlo_b3}
C {devices/lab_pin.sym} 960 1730 0 1 {name=l144 sig_type=std_logic lab=cmlo_b4}
C {devices/lab_pin.sym} 940 1700 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1700 0 0 {name=RCMLO9
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1670 0 1 {name=l146 sig_type=std_logic lab=cmlo_b4}
C {devices/lab_pin.sym} 1080 1730 0 1 {name=l147 sig_type=std_logic lab=cmlo_b5}
C {devices/lab_pin.sym} 1060 1700 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1700 0 0 {name=RCMLO10
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=l149 sig_type=std_logic lab=cmlo_b5}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=l150 sig_type=std_logic lab=cmlo_b6}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1700 0 0 {name=RCMLO11
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 1670 0 1 {name=l152 sig_type=std_logic lab=cmlo_b6}
C {devices/lab_pin.sym} 1320 1730 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1700 0 0 {name=l154 sig_type=std_logic lab=vss}
T {9 of 12 units of 30 kohm, 0.75 vdd, keeps the LO tail sink out of triode} -40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1900 0 0 {name=RCMIF0
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1870 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l156 sig_type=std_logic lab=cmif_t1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 1900 0 0 {name=RCMIF1
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 1870 0 1 {name=l158 sig_type=std_logic lab=cmif_t1}
C {devices/lab_pin.sym} 120 1930 0 1 {name=l159 sig_type=std_logic lab=cmif_t2}
C {devices/lab_pin.sym} 100 1900 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 1900 0 0 {name=RCMIF2
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1870 0 1 {name=l161 sig_type=std_logic lab=cmif_t2}
C {devices/lab_pin.sym} 240 1930 0 1 {name=l162 sig_type=std_logic lab=cmif_t3}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1900 0 0 {name=RCMIF3
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1870 0 1 {name=l164 sig_type=std_logic lab=cmif_t3}
C {devices/lab_pin.sym} 360 1930 0 1 {name=l165 sig_type=std_logic lab=cmif_t4}
C {devices/lab_pin.sym} 340 1900 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 1900 0 0 {name=RCMIF4
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1870 0 1 {name=l167 sig_type=std_logic lab=cmif_t4}
C {devices/lab_pin.sym} 480 1930 0 1 {name=l168 sig_type=std_logic lab=cmif_t5}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1900 0 0 {name=RCMIF5
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1870 0 1 {name=l170 sig_type=std_logic lab=cmif_t5}
C {devices/lab_pin.sym} 600 1930 0 1 {name=l171 sig_type=std_logic lab=v_cm_if}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1900 0 0 {name=RCMIF6
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l173 sig_type=std_logic lab=v_cm_if}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l174 sig_type=std_logic lab=cmif_b1}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1900 0 0 {name=RCMIF7
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1870 0 1 {name=l176 sig_type=std_logic lab=cmif_b1}
C {devices/lab_pin.sym} 840 1930 0 1 {name=l177 sig_type=std_logic lab=cmif_b2}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1900 0 0 {name=RCMIF8
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 1870 0 1 {name=l179 sig_type=std_logic lab=cmif_b2}
C {devices/lab_pin.sym} 960 1930 0 1 {name=l180 sig_type=std_logic lab=cmif_b3}
C {devices/lab_pin.sym} 940 1900 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1900 0 0 {name=RCMIF9
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1870 0 1 {name=l182 sig_type=std_logic lab=cmif_b3}
C {devices/lab_pin.sym} 1080 1930 0 1 {name=l183 sig_type=std_logic lab=cmif_b4}
C {devices/lab_pin.sym} 1060 1900 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1900 0 0 {name=RCMIF10
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 1870 0 1 {name=l185 sig_type=std_logic lab=cmif_b4}
C {devices/lab_pin.sym} 1200 1930 0 1 {name=l186 sig_type=std_logic lab=cmif_b5}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 1900 0 0 {name=RCMIF11
W=0.35
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 1870 0 1 {name=l188 sig_type=std_logic lab=cmif_b5}
C {devices/lab_pin.sym} 1320 1930 0 1 {name=l189 sig_type=std_logic lab=cmif_foot}
C {devices/lab_pin.sym} 1300 1900 0 0 {name=l190 sig_type=std_logic lab=vss}
T {6 of 12 units of 30 kohm, vdd/2} -40 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1900 0 0 {name=CIF model=cap_mim_m3_1 W=15.5 L=15.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1870 0 1 {name=l191 sig_type=std_logic lab=v_cm_if}
C {devices/lab_pin.sym} 1600 1930 0 1 {name=l192 sig_type=std_logic lab=vss}
T {2 pF in four units, the kit draws 30 um a side at most} 1560 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MIPD
L=0.15
W=0.84
nf=1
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
C {devices/lab_pin.sym} 20 2270 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l302 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l303 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {inverter} -40 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MINPD
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 2470 0 1 {name=l305 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l306 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2300 0 0 {name=MPDPG
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 420 2270 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l310 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 2330 0 1 {name=l311 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 2300 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {pulls pg to vdd in power-down, 3.6 kohm on (4.4 at ss_cold)} 360 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=MPDNG
L=8
W=0.42
nf=1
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
C {devices/lab_pin.sym} 420 2470 0 1 {name=l313 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l314 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2500 0 1 {name=l316 sig_type=std_logic lab=vss}
T {pulls ng to vss in power-down, 78 kohm on (119 at ss_hot), weak so that ng falls after pg and MN2 does not couple nr below vss} 360 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2300 0 0 {name=MPDDLO
L=0.15
W=8
nf=1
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
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l318 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 2330 0 1 {name=l319 sig_type=std_logic lab=cmlo_top}
C {devices/lab_pin.sym} 1220 2300 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {opens the v_cm_lo divider in power-down, 0.41 kohm on (0.48 at ss_hot), wide since it lowers v_cm_lo and the LO tail margin} 1160 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=MPDXS
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1220 2470 0 1 {name=l321 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l322 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2500 0 1 {name=l324 sig_type=std_logic lab=vss}
T {holds xs low so that MST stays off in power-down, 2.3 kohm on (3.5 at ss_hot)} 1160 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2300 0 0 {name=MPDDIF
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l325 sig_type=std_logic lab=cmif_foot}
C {devices/lab_pin.sym} 1980 2300 0 0 {name=l326 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2020 2330 0 1 {name=l327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 2300 0 1 {name=l328 sig_type=std_logic lab=vss}
T {opens the v_cm_if divider at its foot in power-down, 0.39 kohm on (0.55 at ss_hot)} 1960 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2300 0 0 {name=MPDCMIF
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 2820 2270 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 2300 0 0 {name=l330 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2820 2330 0 1 {name=l331 sig_type=std_logic lab=v_cm_if}
C {devices/lab_pin.sym} 2820 2300 0 1 {name=l332 sig_type=std_logic lab=vdd}
T {holds v_cm_if at vdd in power-down, where the IF outputs rest, 3.6 kohm on (4.4 at ss_cold)} 2760 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MPDCORE
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 20 2670 0 1 {name=l333 sig_type=std_logic lab=i_core}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l334 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l336 sig_type=std_logic lab=vss}
T {pulls i_core to vss in power-down, 0.82 kohm on (1.2 at ss_hot)} -40 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=MPDLO
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 620 2670 0 1 {name=l337 sig_type=std_logic lab=i_lo}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l338 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l339 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l340 sig_type=std_logic lab=vss}
T {pulls i_lo to vss, 0.82 kohm on (1.2 at ss_hot)} 560 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MPDOTA
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l341 sig_type=std_logic lab=i_ota}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l342 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l343 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l344 sig_type=std_logic lab=vss}
T {pulls i_ota to vss, 0.82 kohm on (1.2 at ss_hot)} 1160 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2700 0 0 {name=MPDVG
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l345 sig_type=std_logic lab=v_g}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l346 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l348 sig_type=std_logic lab=vss}
T {pulls v_g to vss, 0.82 kohm on (1.2 at ss_hot)} 1760 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2700 0 0 {name=MPDCMLO
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 2420 2670 0 1 {name=l349 sig_type=std_logic lab=v_cm_lo}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l350 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 2730 0 1 {name=l351 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 2700 0 1 {name=l352 sig_type=std_logic lab=vss}
T {pulls v_cm_lo to vss, 0.82 kohm on (1.2 at ss_hot)} 2360 2745 0 0 0.2 0.2 {}
