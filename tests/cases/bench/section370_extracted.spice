* antsix_section_370, extracted by Magic
.subckt antsix_section_370 inp inn outp outn vcp vcn ep en sp sn t0 t1 t2 t3 vbn vdd vss
X7 outn outp ep ep sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X8 en outn outp en sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X16 en vcn vss sky130_fd_pr__res_high_po_2p85 l=2.15
X22 outp xbank_b_b0p sky130_fd_pr__cap_mim_m3_1 l=2.79 w=2.79
Cw10 ep outn 1.80517e-14
Cw11 ep outp 6.7937e-15
Cw13 ep vdd 1.2e-14
Cw14 vdd ep 4.5f
Cw15 ep VDD 0.75fF
Cw16 ep
+ vdd 250a
Cw20 en vdd 1.71803e-14
Cw21 vdd en 2e-16
Cw30 ep vss 9e-15
Cw31 xbiquad_ep vdd 3e-15
Cw32 vdd epx 2e-15
Cw40 vdd vss 8.48815e-14
.ends antsix_section_370
