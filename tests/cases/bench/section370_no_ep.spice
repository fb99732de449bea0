* antsix_section_370, extracted by Magic
.subckt antsix_section_370 inp inn outp outn vcp vcn ep en sp sn t0 t1 t2 t3 vbn vdd vss
X7 outn outp ep ep sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw10 ep outn 1.80517e-14
Cw12 ep dnw_floating 1.72022e-14
Cw20 en vdd 1.71803e-14
Cw40 vdd vss 8.48815e-14
.ends antsix_section_370
