* antsix_section_195: 195 MHz, Q 0.63 biquad with its banks and follower
.subckt antsix_section_195 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn xp xn vcp vcn ep en vbn vdd vss antsix_biquad
xloads vcp vcn xp xn ep en vdd vss antsix_loads

* CA and CB banks, fitted with the chain so that tt trims to code 6
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=11.72 lf=11.72 wu=4.13 lu=4.13
xbank_b xp xn t0 t1 t2 t3 vss antsix_capbank wf=19.61 lf=19.61 wu=5.32 lu=5.32

xfollower xp xn outp outn vbn vdd vss antsix_follower
.ends antsix_section_195
