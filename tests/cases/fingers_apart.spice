* fingers that differ in one thing each, so none of them merges
.subckt apart a b c d
X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X1 a d c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X2 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X3 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X4 a b c d sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X5 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X6 a b d d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5
.ends
