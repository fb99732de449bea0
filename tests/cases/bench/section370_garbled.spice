* antsix_section_370, extracted by Magic
.subckt antsix_section_370 inp inn outp outn vcp vcn ep en sp sn t0 t1 t2 t3 vbn vdd vss
Cw10 ep outn 1.80517e-14
Cw13 ep vdd 1.72O22e-14
Cw20 en vdd 1.71803e-14
.ends antsix_section_370
