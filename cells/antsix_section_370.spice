* antsix_section_370: 370 MHz, Q 1.79 biquad with its banks
* No follower here, because a second VGS drop would leave the outputs near 0.2 V at slow_cold.
* Devices only, as the reference of the drawn section. Its estimated loads sit in antsix_filter,
* which reaches vc, e and the tail nodes through the ports.
.subckt antsix_section_370 inp inn outp outn vcp vcn ep en sp sn t0 t1 t2 t3 vbn vdd vss
* the biquad's default scale k=1.5, the drawn one
xbiquad inp inn outp outn vcp vcn ep en sp sn vbn vdd vss antsix_biquad

* CA and CB banks: f0 moves with the code no faster than in section 262, so the pole stays
* under twice the cutoff at codes 0 and 1. CA takes the larger share of switched capacitance, so
* Q falls toward code 0, for less peaking near 250 MHz at the slow process's codes, and rises
* toward code 15.
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=9.15 lf=9.15 wu=4.83 lu=4.83
xbank_b outp outn t0 t1 t2 t3 vss antsix_capbank wf=9.93 lf=9.93 wu=2.82 lu=2.82
.ends antsix_section_370
