* antsix example: the macro between a TIA and a 1 GS/s ADC at tt, code 6

* models
* The macro's well estimates use junction parameters that only the combined models define,
* so the models in libs.tech/ngspice stop on an undefined parameter.
* ngspice must start in a folder holding the kit's libs.tech/combined/spinit as .spiceinit,
* because without its ngbehavior=hsa the cutoff comes out about 6% low.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option noinit

* macro with section_370 extracted (make layout)
* For the schematic view, include ../cells/antsix.spice in place of these lines and drop the
* three parameters after antsix_filter below.
.include ../build/xschem/antsix_biquad.spice
.include ../cells/antsix_capbank.spice
.include ../cells/antsix_follower.spice
.include ../cells/antsix_outbuf.spice
.include ../cells/antsix_iref.spice
.include ../cells/antsix_bias.spice
.include ../cells/antsix_loads.spice
.include ../cells/antsix_section_195.spice
.include ../cells/antsix_section_262.spice
.include ../build/layout/antsix_section_370.spice
.include ../build/layout/antsix_section_370_wells.spice
.include ../cells/antsix_filter.spice

* The extraction already holds section_370's wiring and part of its p-well junctions, so the
* parameters take the estimates away and add only the rest of each junction.
xfilter inp inn outp outn iref trim0 trim1 trim2 trim3 pd ref_int vdd 0 antsix_filter
+ given370p={antsix_section_370_ep_vdd} given370n={antsix_section_370_en_vdd} wire370=0

* supply
vdd vdd 0 1.8

* TIA, 0.9 V common mode through 200 Ohm each side
* The tone is 400 mVpp differential at 40 MHz, full scale at the input.
vtiap tiap 0 dc 0.9 ac 0.5 sin(0.9 0.1 40meg)
vtian tian 0 dc 0.9 ac 0.5 180 sin(0.9 -0.1 40meg)
rtiap tiap inp 200
rtian tian inn 200

* reference
* The datasheet's rows were measured with a PTAT/R generator (antsix_iref_gen in
* benches/antsix_fixture.spice), which gives the same 10 uA at 27 C.
iref vdd iref 10u

* code 6, static levels through the pad resistance
vtrim0 level0 0 0
vtrim1 level1 0 1.8
vtrim2 level2 0 1.8
vtrim3 level3 0 0
rtrim0 level0 trim0 1k
rtrim1 level1 trim1 1k
rtrim2 level2 trim2 1k
rtrim3 level3 trim3 1k

* awake, biased from the iref pin
* With ref_int high the macro runs from its own antsix_iref and shunts the iref pin to vss.
vpd pdlevel 0 0
vref reflevel 0 0
rpd pdlevel pd 1k
rref reflevel ref_int 1k

* ADC
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set num_threads=1

* cutoff against the gain at 100 kHz
ac dec 200 1e5 2e9
let gain = db(v(outp)-v(outn))
meas ac dc_db find gain at=1e5
let relative = gain - dc_db
meas ac f3db when relative=-3 fall=1
meas ac gain500 find relative at=500e6
let cutoff_mhz = f3db/1e6
let atten500_db = -gain500
print cutoff_mhz atten500_db

* full-scale tone, four periods kept
tran 50p 250n 150n 50p
let vout = v(outp)-v(outn)
linearize vout
let points = length(vout) - 1
let wave = vout[0,points-1]
let moment = time[0,points-1]

* harmonics 1 to 9 by direct DFT
let fundamental = 0
let harmonics = 0
let order = 1
while order <= 9
  let re = 2*mean(wave*cos(2*pi*40e6*order*moment))
  let im = 2*mean(wave*sin(2*pi*40e6*order*moment))
  if order = 1
    let fundamental = re*re + im*im
  else
    let harmonics = harmonics + re*re + im*im
  end
  let order = order + 1
end
let vout_mvpp = 2000*sqrt(fundamental)
let thd_dbc = 10*log10(harmonics/fundamental)
print vout_mvpp thd_dbc
.endc

.end
