* antsix_section_370, extracted by Magic
.subckt antsix_section_370 inp inn outp outn vcp vcn ep en sp sn t0 t1 t2 t3 vbn vdd vss
X1 vss vbn sp vss sky130_fd_pr__nfet_01v8 ad=1.3 pd=20.6 as=1.3 ps=20.6 w=20 l=0.5
X2 sp vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.3 pd=20.6 as=1.3 ps=20.6 w=20 l=0.5
X3 sn vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.3 pd=20.6 as=1.3 ps=20.6 w=20 l=0.5
X4 sp inp vcp vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 vcp inp sp vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 vcn inn sn vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X7 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X8 en outn outp en sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X9 outn outp ep ep sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X10 outp outn en en sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X11 outp vss sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
Cw1 ep vdd 1.72e-14
Cw2 en vdd 1.72e-14
.ends antsix_section_370
