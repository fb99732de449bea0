* antsix_bias: reference diode for every tail and sink
.subckt antsix_bias iref vbn vss

* diode, L 0.5 um, one 16 um finger as wide as the fingers of every tail and sink
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* distribution line to the three sections and both buffers
rwire iref vbn 20
cwire vbn vss 60f
.ends antsix_bias
