* antsix_section_370: 370 MHz, Q 1.79 biquad with its banks
* No follower here, because a second VGS drop would leave the outputs near 0.2 V at slow_cold.
* Devices only, as the reference of the drawn section. Its estimated loads sit in antsix_filter,
* which reaches vc, e and the tail nodes through the ports.
.subckt antsix_section_370 inp inn outp outn vcp vcn ep en sp sn t0 t1 t2 t3 vbn vdd vss
* the biquad's default scale k=1.5, the drawn one
xbiquad inp inn outp outn vcp vcn ep en sp sn vbn vdd vss antsix_biquad

* CA and CB banks, one f0 ratio per code step in every section
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=9.82 lf=9.82 wu=4.37 lu=4.37
xbank_b outp outn t0 t1 t2 t3 vss antsix_capbank wf=8.81 lf=8.81 wu=3.19 lu=3.19
.ends antsix_section_370
