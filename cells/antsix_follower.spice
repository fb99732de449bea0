* antsix_follower: level shift between sections
.subckt antsix_follower inp inn outp outn vbn vdd vss k=1

* followers in isolated p-wells, body at source
* 0.14 uA/um keeps VGS low, which leaves the next tail its headroom at slow_cold. k scales the
* follower with the M1 pair it drives, so its pole and distortion stay where they were.
xmfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w={360*k} l=0.15 nf={72*k} ad={54*k} as={54*k} pd={435*k} ps={435*k}
xmfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w={360*k} l=0.15 nf={72*k} ad={54*k} as={54*k} pd={435*k} ps={435*k}

* sinks, 4.7 k times the bias diode (50 k uA), in 20 um fingers
xsp outp vbn vss vss sky130_fd_pr__nfet_01v8 w={80*k} l=0.5 nf={4*k} ad={11.6*k} as={11.6*k} pd={82.3*k} ps={82.3*k}
xsn outn vbn vss vss sky130_fd_pr__nfet_01v8 w={80*k} l=0.5 nf={4*k} ad={11.6*k} as={11.6*k} pd={82.3*k} ps={82.3*k}

* well junctions, 270 um2 and 100 um of p-well and 700 um2 of deep n-well at k = 1
* The kit's well diodes stop ngspice's transient, so these are estimated loads from its own junction parameters.
cjp outp vdd {(270*k*sw_pw_dnw_cj*0.747 + 100*k*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12}
cjn outn vdd {(270*k*sw_pw_dnw_cj*0.747 + 100*k*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12}
cdw vdd vss {(700*k*sw_dnw_sub_cj*0.6 + 120*k*8.1664e-4*sw_func_dnw_sub_cj*0.7)*1e-12}

* wire loads
cwp outp vss {5f*k}
cwn outn vss {5f*k}
.ends antsix_follower
