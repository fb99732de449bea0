* antsix_loads: estimated wire and well loads of one biquad section and its banks
* The kit's p-well to deep n-well diode stops ngspice's transient, because its series resistance
* scales to about 1e-11 Ohm. The well junctions are therefore capacitors from the kit's own junction
* parameters at about 0.8 V of reverse bias. They follow the process corner but not the signal.
.subckt antsix_loads vcp vcn xp xn ep en sp sn vbn vdd vss well=160.11 wellper=53.26 dnw=437.75
+ dnwper=100.42 givenp=0 givenn=0 wire=1 k=1.5

* p-well of each M2 to its deep n-well, less what an extraction already holds
* The defaults are the wells of the drawn section_370.
cjp ep vdd {(well*sw_pw_dnw_cj*0.747 + wellper*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12 - givenp}
cjn en vdd {(well*sw_pw_dnw_cj*0.747 + wellper*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12 - givenn}

* deep n-well to substrate
cdw vdd vss {(dnw*sw_dnw_sub_cj*0.6 + dnwper*8.1664e-4*sw_func_dnw_sub_cj*0.7)*1e-12}

* wiring of the core and both banks, from the drawn section_370 scaled to k = 1, none once extracted
* The tail node couples to vc through M1's source and drain metal and to vbn through the tails'
* gate straps, and e to both x lines through M2's. vc and x carry the banks' bottom-plate lines.
cwvp vcp vss {wire*k*49f}
cwvn vcn vss {wire*k*49f}
cwxp xp vss {wire*k*28f}
cwxn xn vss {wire*k*28f}
cwsp sp vss {wire*k*55f}
cwsn sn vss {wire*k*55f}
cwsvp sp vcp {wire*k*29f}
cwsvn sn vcn {wire*k*29f}
cwsbp sp vbn {wire*k*18f}
cwsbn sn vbn {wire*k*18f}
cwss sp sn {wire*k*9f}
cwexp ep xn {wire*k*18f}
cwexn en xp {wire*k*18f}
cwegp ep xp {wire*k*7f}
cwegn en xn {wire*k*7f}
cwxx xp xn {wire*k*6f}
.ends antsix_loads
