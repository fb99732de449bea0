.subckt cell_flat a b vss
R0 a b 1k
.ends
