* two cells of fingers, a capacitor between them and a resistor after
.subckt pair vdd vss in out bias
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.4 ps=3 w=5 l=0.5
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=5 l=0.5
C0 out vss 1.5f
X2 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.4 ps=3 w=5 l=0.5
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=1k pd=2 as=1 ps=2 w=4 l=1
X4 out vss sky130_fd_pr__res_high_po_2p85 l=4.78
.ends
