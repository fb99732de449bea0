* antsix_bias: reference diode for every tail and sink
.subckt antsix_bias iref vbn vss

* diode, L 0.5 um, one 17 um finger near the 20 um fingers of every tail and sink
* 17 um at 10 uA gives the tails and sinks the currents that the rows were closed with.
xmd iref iref vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=1 ad=4.93 as=4.93 pd=34.6 ps=34.6

* distribution line to the three sections and both buffers
rwire iref vbn 20
cwire vbn vss 60f
.ends antsix_bias
