* antsix_section_195: 195 MHz, Q 0.63 biquad with its banks and follower
.subckt antsix_section_195 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn xp xn vcp vcn ep en vbn vdd vss antsix_biquad
xloads vcp vcn xp xn ep en vdd vss antsix_loads

* CA and CB banks, fitted with the chain so that tt trims to code 6
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=11.38 lf=11.38 wu=4.02 lu=4.02
xbank_b xp xn t0 t1 t2 t3 vss antsix_capbank wf=18.20 lf=18.20 wu=4.92 lu=4.92

xfollower xp xn outp outn vbn vdd vss antsix_follower
.ends antsix_section_195
