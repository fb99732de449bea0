* antsix_section_262: 262.5 MHz, Q 1.05 biquad with its banks and follower
.subckt antsix_section_262 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn xp xn vcp vcn ep en sp sn vbn vdd vss antsix_biquad k=1.5
xloads vcp vcn xp xn ep en sp sn vbn vdd vss antsix_loads k=1.5

* CA and CB banks, fitted with the chain so that tt trims to code 6
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=10.08 lf=10.08 wu=4.94 lu=4.94
xbank_b xp xn t0 t1 t2 t3 vss antsix_capbank wf=10.86 lf=10.86 wu=4.62 lu=4.62

xfollower xp xn outp outn vbn vdd vss antsix_follower k=1.5
.ends antsix_section_262
