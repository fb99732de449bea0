* antsix_filter: the macro
.subckt antsix_filter inp inn outp outn iref trim0 trim1 trim2 trim3 pd ref_int vdd vss given370p=0 given370n=0 wire370=1
xbias iref vbn pd ref_int vdd vss antsix_bias

xsection1 inp inn s1p s1n trim0 trim1 trim2 trim3 vbn vdd vss antsix_section_195
xsection2 s1p s1n s2p s2n trim0 trim1 trim2 trim3 vbn vdd vss antsix_section_262
xsection3 s2p s2n s3p s3n v3p v3n e3p e3n t3p t3n trim0 trim1 trim2 trim3 vbn vdd vss antsix_section_370

* loads of section_370 that its reference leaves out
* With the drawn section, wire370 is 0 and given370p and given370n are what its extraction gives ep and en.
xloads3 v3p v3n s3p s3n e3p e3n t3p t3n vbn vdd vss antsix_loads givenp={given370p} givenn={given370n}
+ wire={wire370}

xoutbuf s3p s3n outp outn vbn pd vdd vss antsix_outbuf

* trim lines to six banks
cwtrim0 trim0 vss 30f
cwtrim1 trim1 vss 30f
cwtrim2 trim2 vss 30f
cwtrim3 trim3 vss 30f

* mode lines
cwpd pd vss 30f
cwref ref_int vss 20f
.ends antsix_filter
