* antsix_section_262: 262.5 MHz, Q 1.05 biquad with its banks and follower
.subckt antsix_section_262 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn xp xn vcp vcn ep en vbn vdd vss antsix_biquad
xloads vcp vcn xp xn ep en vdd vss antsix_loads

* CA and CB banks, fitted with the chain so that tt trims to code 6
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=9.92 lf=9.92 wu=3.61 lu=3.61
xbank_b xp xn t0 t1 t2 t3 vss antsix_capbank wf=10.85 lf=10.85 wu=3.24 lu=3.24

xfollower xp xn outp outn vbn vdd vss antsix_follower
.ends antsix_section_262
