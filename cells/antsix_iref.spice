* antsix_iref: self-biased beta multiplier, 10 uA of the PTAT/R law
.subckt antsix_iref out busy on onb vdd vss

* MA and MB in weak inversion, bodies at vss, so that I*RB follows UT ln K alone
* K is 59/8 in 12 um fingers, which sets 10.0 uA at tt with 16 units of RB. L 2 um keeps the law
* within 3% at -40 C, where shorter pairs drift by 4%.
xma da ng vss vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=8 ad=27.8 as=27.8 pd=196.6 ps=196.6
xmb db ng sb vss sky130_fd_pr__nfet_01v8 w=708 l=2 nf=59 ad=205.3 as=205.3 pd=1450.2 ps=1450.2

* cascodes at the same density, so that MB sees the drain voltage of MA
xmca ng nc da vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xmcb pg nc db vss sky130_fd_pr__nfet_01v8 w=148 l=0.5 nf=15 ad=42.9 as=42.9 pd=304.7 ps=304.7

* RB, 16 units of the filter's resistor unit, 6.9 kOhm at 27 C
xrb1 sb r1 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb2 r1 r2 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb3 r2 r3 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb4 r3 r4 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb5 r4 r5 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb6 r5 r6 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb7 r6 r7 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb8 r7 r8 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb9 r8 r9 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb10 r9 r10 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb11 r10 r11 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb12 r11 r12 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb13 r12 r13 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb14 r13 r14 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb15 r14 r15 vss sky130_fd_pr__res_high_po w=2.85 l=2.55
xrb16 r15 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.55

* pfet mirror at 0.3 uA/um, L 1 um, each with a cascode so that all three sit near 0.2 V
* PB's gate is taken at its cascode drain, and PO matches PA, so the output sees the loop's bias.
xpa a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
xpca ng pc a1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xpb b1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
xpcb pg pc b1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xpo o1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
xpco out pc o1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2

* pfet cascode bias, 8 uA into a long pfet diode
xpe pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xms pc ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3

* nfet cascode bias, 5 uA into a long diode, about 0.1 V across MA and MB
xpn nc pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xmn nc nc vss vss sky130_fd_pr__nfet_01v8 w=3.85 l=3 nf=1 ad=1.12 as=1.12 pd=8.28 ps=8.28

* stop switches
xsn ng onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp pg on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspc pc on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* The MIM cap holds su high through a supply ramp, and the pfet holds it while on is low.
* Every injecting path is in series with a device gated by on, and xsud empties su once ng is up,
* so the branch carries no current while the loop runs.
xcsu su vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xsuh su on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu1 pg su sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu3 pc su sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu2 sx on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu5 vdd on sy vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu4 sy su ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xsud is a weak lvt device, so that su falls only once ng has held its value for a while
xsud su ng vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* busy until su falls near the nfet threshold, once the loop has carried its current for a while
* The first inverter's weak pfet sets the low threshold.
xbs1p sulow su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbs1n sulow su vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs2p busy sulow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs2n busy sulow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends antsix_iref
