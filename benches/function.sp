* antsix function: 20 MHz tone through the whole chain
.include ../cells/antsix.spice
.include antsix_fixture.spice

.param vdd=1.8
vdd vdd 0 {vdd}
xdut inp inn outp outn iref trim0 trim1 trim2 trim3 vdd 0 antsix_filter
xiref iref vdd 0 antsix_iref_gen
xtrim trim0 trim1 trim2 trim3 0 antsix_trim_drive code=6

* TIA, 50 mVpp differential at 0.9 V
vsp sp 0 dc 0.9 sin(0.9 25m 20meg)
vsn sn 0 dc 0.9 sin(0.9 -25m 20meg)
rsp sp inp 200
rsn sn inn 200

* ADC input
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn)
tran 50p 400n
let vin = v(sp)-v(sn)
let vout = v(outp)-v(outn)
meas tran vin_pp pp vin from=250n to=400n
meas tran vout_pp pp vout from=250n to=400n
meas tran vout_avg avg vout from=250n to=400n
let gain_db = 20*log10(vout_pp/vin_pp)
let offset_mv = 1000*vout_avg
print gain_db offset_mv
.endc
.end
