.subckt cell_flat a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=10 pd=20 as=30 ps=40 w=5 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=1 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=100 pd=200 as=300 ps=400 w=1 l=0.15
.ends
