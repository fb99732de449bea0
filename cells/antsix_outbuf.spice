* antsix_outbuf: output follower into the ADC
.subckt antsix_outbuf inp inn outp outn vbn pd vdd vss

* followers in isolated p-wells, 5 uA/um, 1/gm near 100 Ohm against 0.5 pF
xmfp drainp inp outp outp sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=12 as=12 pd=96 ps=96
xmfn drainn inn outn outn sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=12 as=12 pd=96 ps=96

* drain switches, open in power-down so that the outputs float and another channel can drive the ADC
* L 0.35 um holds the off leakage at fast_hot under 1 uA with an output at 0 V, and 120 um keeps
* the drop near 20 mV at 0.4 mA.
xswp drainp pd vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=12 ad=34.8 as=34.8 pd=247 ps=247
xswn drainn pd vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=12 ad=34.8 as=34.8 pd=247 ps=247

* sinks, 37.6 times the bias diode (0.4 mA), in 20 um fingers
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=32 ad=92.8 as=92.8 pd=659 ps=659
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=32 ad=92.8 as=92.8 pd=659 ps=659

* well junctions, 90 um2 and 40 um of p-well, 250 um2 of deep n-well
* The kit's well diodes stop ngspice's transient, so these are estimated loads from its own junction parameters.
cjp outp vdd {(90*sw_pw_dnw_cj*0.747 + 40*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12}
cjn outn vdd {(90*sw_pw_dnw_cj*0.747 + 40*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12}
cdw vdd vss {(250*sw_dnw_sub_cj*0.6 + 70*8.1664e-4*sw_func_dnw_sub_cj*0.7)*1e-12}

* wire loads, output pins included
cwp outp vss 10f
cwn outn vss 10f
.ends antsix_outbuf
