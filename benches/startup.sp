* antsix startup: supply ramp with the input held at full scale, then idle
.include ../cells/antsix.spice
.include antsix_fixture.spice

.param vdd=1.8
.param polarity=1
vdd vdd 0 pwl(0 0 1u {vdd} 10u {vdd})
xdut inp inn outp outn iref trim0 trim1 trim2 trim3 vdd 0 antsix_filter
xiref iref vdd 0 antsix_iref_gen
xtrim trim0 trim1 trim2 trim3 0 antsix_trim_drive code=6

* TIA rises with the supply, holds +-100 mV until 1.5 us, then lets go
vsp sp 0 pwl(0 0 1u {0.9+0.1*polarity} 1.5u {0.9+0.1*polarity} 1.6u 0.9 10u 0.9)
vsn sn 0 pwl(0 0 1u {0.9-0.1*polarity} 1.5u {0.9-0.1*polarity} 1.6u 0.9 10u 0.9)
rsp sp inp 200
rsn sn inn 200

* ADC input
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(outp) v(outn) i(vdd)
tran 1n 3u 0 2n
let vout = v(outp)-v(outn)
meas tran vod_positive avg vout from=2.8u to=3u
meas tran idd_positive avg i(vdd) from=2.8u to=3u
set first_vod = "$&vod_positive"
set first_idd = "$&idd_positive"
alterparam polarity=-1
reset
tran 1n 3u 0 2n
let vout = v(outp)-v(outn)
meas tran vod_negative avg vout from=2.8u to=3u
let vod_mv = 1000*max(abs($first_vod), abs(vod_negative))
let idd_ma = -1000*$first_idd
print vod_mv idd_ma
.endc
.end
