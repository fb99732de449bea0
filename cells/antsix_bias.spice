* antsix_bias: reference diode for every tail and sink
.subckt antsix_bias iref vbn vss

* diode, L 0.5 um like every tail, 2.5 uA/um
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* distribution line to the three sections and both buffers
rwire iref vbn 20
cwire vbn vss 60f
.ends antsix_bias
