.subckt short a b c
X0 a b c sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends
