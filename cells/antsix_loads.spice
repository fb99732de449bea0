* antsix_loads: estimated wire and well loads of one biquad section and its banks
* The kit's p-well to deep n-well diode stops ngspice's transient, because its series resistance
* scales to about 1e-11 Ohm. The well junctions are therefore capacitors from the kit's own junction
* parameters at about 0.8 V of reverse bias. They follow the process corner but not the signal.
.subckt antsix_loads vcp vcn xp xn ep en vdd vss well=116.09 wellper=43.66 dnw=427.08 dnwper=98.52
+ given=0 wire=1

* p-well of each M2 to its deep n-well, at the drawn size, less what an extraction already holds
cjp ep vdd {(well*sw_pw_dnw_cj*0.747 + wellper*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12 - given}
cjn en vdd {(well*sw_pw_dnw_cj*0.747 + wellper*3.743e-4*sw_func_pw_dnw_cj*0.808)*1e-12 - given}

* deep n-well to substrate
cdw vdd vss {(dnw*sw_dnw_sub_cj*0.6 + dnwper*8.1664e-4*sw_func_dnw_sub_cj*0.7)*1e-12}

* wires of the core and of both banks, none once extracted
cwvp vcp vss {wire*10f}
cwvn vcn vss {wire*10f}
cwxp xp vss {wire*13f}
cwxn xn vss {wire*13f}
cwep ep vss {wire*3f}
cwen en vss {wire*3f}
.ends antsix_loads
