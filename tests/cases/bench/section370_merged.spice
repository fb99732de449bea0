* antsix_section_370, merged from Magic's fingers
.subckt antsix_section_370 inp inn outp outn vcp vcn ep en sp sn t0 t1 t2 t3 vbn vdd vss
XM0 sp vbn vss vss sky130_fd_pr__nfet_01v8 ad=98.6 pd=689.86 as=110.2 ps=771.02 w=660 l=0.5 nf=33
XM1 sp inp vcp vss sky130_fd_pr__nfet_01v8_lvt ad=42.5 pd=277 as=39.6 ps=255.84 w=240 l=0.15 nf=48
XM2 outn outp ep ep sky130_fd_pr__nfet_01v8_lvt ad=24.75 pd=159.9 as=26.2 ps=170.48 w=150 l=0.15 nf=30
XM3 sn vbn vss vss sky130_fd_pr__nfet_01v8 ad=98.6 pd=689.86 as=110.2 ps=771.02 w=660 l=0.5 nf=33
XM4 vcn inn sn vss sky130_fd_pr__nfet_01v8_lvt ad=42.5 pd=277 as=39.6 ps=255.84 w=240 l=0.15 nf=48
XM5 outp outn en en sky130_fd_pr__nfet_01v8_lvt ad=24.75 pd=159.9 as=26.2 ps=170.48 w=150 l=0.15 nf=30
XM6 a_5276_24360# t3 vss vss sky130_fd_pr__nfet_01v8 ad=2.64 pd=18.64 as=3.22 ps=23.22 w=16 l=0.15 nf=8
X3 vcp a_n7113_n7324# sky130_fd_pr__cap_mim_m3_1 l=5.12 w=5.12
C0 ep vdd 2.33807e-14
C1 en vdd 2.33807e-14
.ends antsix_section_370
