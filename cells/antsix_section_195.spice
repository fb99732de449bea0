* antsix_section_195: 195 MHz, Q 0.63 biquad with its banks and follower
.subckt antsix_section_195 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn xp xn vcp vcn ep en vbn vdd vss antsix_biquad
xloads vcp vcn xp xn ep en vdd vss antsix_loads

* CA and CB banks, fitted with the chain so that tt trims to code 6
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=11.21 lf=11.21 wu=3.96 lu=3.96
xbank_b xp xn t0 t1 t2 t3 vss antsix_capbank wf=17.95 lf=17.95 wu=4.86 lu=4.86

xfollower xp xn outp outn vbn vdd vss antsix_follower
.ends antsix_section_195
