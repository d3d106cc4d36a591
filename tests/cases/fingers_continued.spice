.subckt split a b c d
X0 a b c d sky130_fd_pr__pfet_01v8 ad=1 pd=2
+ as=3 ps=4 w=2 l=0.35
X1 c b a d sky130_fd_pr__pfet_01v8 ad=1 pd=2
+ as=3 ps=4 w=2 l=0.35
.ends
