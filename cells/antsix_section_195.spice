* antsix_section_195: 195 MHz, Q 0.63 biquad with its banks and follower
.subckt antsix_section_195 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn xp xn vcp vcn ep en sp sn vbn vdd vss antsix_biquad k=1
* wells of the k = 1 drawing
xloads vcp vcn xp xn ep en sp sn vbn vdd vss antsix_loads k=1 well=116.09 wellper=43.66
+ dnw=427.08 dnwper=98.52

* CA and CB banks, one f0 ratio per code step in every section
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=11.39 lf=11.39 wu=3.99 lu=3.99
xbank_b xp xn t0 t1 t2 t3 vss antsix_capbank wf=18.48 lf=18.48 wu=5.31 lu=5.31

xfollower xp xn outp outn vbn vdd vss antsix_follower k=1.5
.ends antsix_section_195
