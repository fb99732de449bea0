* antsix_section_370: 370 MHz, Q 1.79 biquad with its banks
* No follower here, because a second VGS drop would leave the outputs near 0.2 V at slow_cold.
* Devices only, as the reference of the drawn section. Its estimated loads sit in antsix_filter,
* which reaches vc and e through the ports.
.subckt antsix_section_370 inp inn outp outn vcp vcn ep en t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn outp outn vcp vcn ep en vbn vdd vss antsix_biquad

* CA and CB banks, fitted with the chain so that tt trims to code 6
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=7.26 lf=7.26 wu=3.71 lu=3.71
xbank_b outp outn t0 t1 t2 t3 vss antsix_capbank wf=6.50 lf=6.50 wu=2.79 lu=2.79
.ends antsix_section_370
