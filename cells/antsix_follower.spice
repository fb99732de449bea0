* antsix_follower: level shift between sections
.subckt antsix_follower inp inn outp outn vbn vdd vss

* followers in isolated p-wells, body at source, 0.8 uA/um for a small level shift
xmfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=18 as=18 pd=145 ps=145
xmfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=18 as=18 pd=145 ps=145

* sinks, 10 times the bias diode (0.1 mA)
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=6 as=6 pd=48 ps=48
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=6 as=6 pd=48 ps=48

* well junctions, 120 um2 and 50 um of p-well, 150 um2 of deep n-well
* The kit's well diodes stop ngspice's transient, so these are estimated loads from its own junction parameters.
cjp outp vdd {(120*sw_pw_dnw_cj*0.747 + 50*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12}
cjn outn vdd {(120*sw_pw_dnw_cj*0.747 + 50*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12}
cdw vdd vss {(150*sw_dnw_sub_cj*0.6 + 50*8.1664e-4*sw_func_dnw_sub_cj*0.7)*1e-12}

* wire loads
cwp outp vss 5f
cwn outn vss 5f
.ends antsix_follower
