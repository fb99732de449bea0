* antsix_section_262: 262.5 MHz, Q 1.05 biquad with its banks and follower
.subckt antsix_section_262 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn xp xn vcp vcn ep en sp sn vbn vdd vss antsix_biquad k=1.5
xloads vcp vcn xp xn ep en sp sn vbn vdd vss antsix_loads k=1.5

* CA and CB banks: f0 moves with the code a little less than in section 195; Q held over the codes
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=10.56 lf=10.56 wu=5.02 lu=5.02
xbank_b xp xn t0 t1 t2 t3 vss antsix_capbank wf=11.14 lf=11.14 wu=4.77 lu=4.77

xfollower xp xn outp outn vbn vdd vss antsix_follower k=1.5
.ends antsix_section_262
