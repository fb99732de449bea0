.subckt cell_flat a b vss
X0 a b a vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.15
C0 a b
.ends
