* antsix_bias: reference diode for every tail and sink
.subckt antsix_bias iref vbn vss

* diode, L 0.5 um like every tail, 0.63 uA/um for a low VDSAT in the tails
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3

* distribution line to the three sections and both buffers
rwire iref vbn 20
cwire vbn vss 60f
.ends antsix_bias
