* antsix_section_195: 195 MHz, Q 0.63 biquad with its banks and follower
.subckt antsix_section_195 inp inn outp outn t0 t1 t2 t3 vbn vdd vss
xbiquad inp inn xp xn vcp vcn ep en sp sn vbn vdd vss antsix_biquad k=1
* wells of the k = 1 drawing
xloads vcp vcn xp xn ep en sp sn vbn vdd vss antsix_loads k=1 well=116.09 wellper=43.66
+ dnw=427.08 dnwper=98.52

* CA and CB banks: the largest share of switched capacitance of the three sections, which
* widens the trim range; Q held over the codes
xbank_a vcp vcn t0 t1 t2 t3 vss antsix_capbank wf=10.85 lf=10.85 wu=4.43 lu=4.43
xbank_b xp xn t0 t1 t2 t3 vss antsix_capbank wf=17.90 lf=17.90 wu=5.89 lu=5.89

xfollower xp xn outp outn vbn vdd vss antsix_follower k=1.5
.ends antsix_section_195
