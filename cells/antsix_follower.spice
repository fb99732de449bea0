* antsix_follower: level shift between sections
.subckt antsix_follower inp inn outp outn vbn vdd vss

* followers in isolated p-wells, body at source
* 0.14 uA/um keeps VGS low, which leaves the next tail its headroom at slow_cold.
xmfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=360 l=0.15 nf=72 ad=54 as=54 pd=435 ps=435
xmfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=360 l=0.15 nf=72 ad=54 as=54 pd=435 ps=435

* sinks, 5 times the bias diode (50 uA), in 20 um fingers
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3

* well junctions, 270 um2 and 100 um of p-well, 700 um2 of deep n-well
* The kit's well diodes stop ngspice's transient, so these are estimated loads from its own junction parameters.
cjp outp vdd {(270*sw_pw_dnw_cj*0.747 + 100*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12}
cjn outn vdd {(270*sw_pw_dnw_cj*0.747 + 100*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12}
cdw vdd vss {(700*sw_dnw_sub_cj*0.6 + 120*8.1664e-4*sw_func_dnw_sub_cj*0.7)*1e-12}

* wire loads
cwp outp vss 5f
cwn outn vss 5f
.ends antsix_follower
