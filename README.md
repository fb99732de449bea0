# antsix

antsix is a hard macro for the receive channel of a LiDAR chip on SKY130. It is a sixth-order,
inductor-less 250 MHz anti-aliasing low-pass filter that sits between the channel's transimpedance
amplifier (TIA) and a 1 GS/s ADC. Three biquads of one topology, the positive-feedback active
inductor, are cascaded with the poles 195 MHz/Q 0.6, 262.5 MHz/Q 1.0 and 370 MHz/Q 1.7. One 4-bit
code scales every capacitor of every section, and a Tcl procedure picks that code in production from
the gains a tester measures at 25 and 250 MHz. The 370 MHz section is drawn in Magic and every row is
measured with it extracted.

```
             iref (10 uA, PTAT/R)     pd, ref_int
               |                        |
         antsix_bias + antsix_iref: tails and follower sinks of every stage, wake-up boost
               |                                                  | pd
 TIA  --->  section_195 -> F -> section_262 -> F -> section_370 ---> antsix_outbuf ---> ADC
 inp/inn    (schematic)        (schematic)        (drawn)         (follower)          outp/outn
 (200 Ohm)  2 banks            2 banks            2 banks                             (0.5 pF each)
              ^                  ^                  ^             F = antsix_follower
              +------ trim[3:0], one code for all six banks
```

The biquad, its analysis, the chosen values and the Q of each section over codes and corners are
in [doc/biquad.rst](doc/biquad.rst). The reviews of the plan and what became of each finding are in
[doc/design_review.rst](doc/design_review.rst), the failures met on the way in
[doc/design_notes.rst](doc/design_notes.rst), and the runs outside CI (crossings and the one-time
production trim) in [doc/crossings.rst](doc/crossings.rst).

## Ports of antsix_filter

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | differential input from the TIA, common mode 0.90 V (0.85 to 0.95 V), full scale 400 mVpp differential from the TIA's 200 Ohm source |
| outp, outn | out | to the ADC, the input times the passband gain, 0.5 pF load on each side |
| iref | in | reference current into a diode-connected nfet: 10 uA at 27 C, PTAT and set by a res_high_po resistor, I = 0.1 V·(T/300.15 K)/R (see below) |
| trim0 to trim3 | in | cutoff code, 1.8 V CMOS, static, nominal code 6 |
| pd | in | power-down, 1.8 V CMOS, active high, asynchronous: every stage off, outputs high impedance, iref pin shunted to vss; running again within the wake-up time after pd falls |
| ref_int | in | reference select, 1.8 V CMOS, static, changed only while pd is high (0.3 us after pd rises and before it falls in the benches): 0 takes the bias from the iref pin, 1 from antsix_iref with the iref pin shunted to vss |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

Every row was measured with the bench's reference generator, which stands for the chip's bias
generator. It makes 0.1 V·(T/300.15 K) across a res_high_po resistor 2.85 um wide and 81.6 um long
(28.6 squares and two heads, about 9.4 kOhm at tt and 27 C), copies that current into the pin, and
has 1 MOhm and 0.5 pF of output impedance. It delivers 10.0 uA into the pin at tt and 27 C. Because
the resistor is the same kind as the filter's, gm·R of every stage holds over process and
temperature. A reference of another law moves f0 and Q: a constant 10 uA leaves 24.9 dB at 500 MHz
at 85 C, 0.9 dB over the 24 dB row (`make crossings`, doc/crossings.rst).

## Power-down and the internal reference

pd high turns the macro off. antsix_bias pulls both ends of the bias line to vss, so every tail and
sink is off, stops antsix_iref and shunts the iref pin to vss, which keeps the chip's reference in
compliance. The drain switches of antsix_outbuf open, so the outputs float and another channel can
drive the same ADC, and the x nodes rise to vdd through RC with no current. The trim register keeps
its code.

| pd | ref_int | Bias from | iref pin | Outputs |
|---|---|---|---|---|
| 0 | 0 | the iref pin, as every row of the specification is measured | into the bias diode | driven |
| 0 | 1 | antsix_iref | shunted to vss | driven |
| 1 | 0 or 1 | none | shunted to vss | high impedance |

ref_int is static and may only change while pd is high, because a change while running leaves the
macro without bias until the new reference has started. With ref_int high the chip's reference may
stay connected, since its current goes to vss.

On pd falling the diode's node vd settles by itself on its small capacitance, because the bias
line (about 25 pF of mirror gates) is held apart from it. A boost then drives the line with up to
100 times the shortfall of a copy of the line's current against a copy of vd's, so the boost fades
as the line comes up, and a latch ends it when the line's copy reaches nine tenths of vd's. The line
is then joined to vd again, and the comparison sits at the rails and draws no current. With ref_int
high the boost waits until antsix_iref's start-up node has fallen (its busy output), which happens
once the loop has settled, and the line is held at vss meanwhile.

antsix_iref is a self-biased beta multiplier. MA and MB (K = 59/8) run in weak inversion with their
bodies at vss, RB in MB's source is 16 units of the resistor of section_195's RC (6.9 kOhm at 27 C),
and a cascoded pfet mirror at L 1 um feeds MA, MB and the output. The pair sets I·RB to a multiple
of UT·ln(K), so the current follows UT/RB, the law of the bench's generator, and gives 10.0 uA at
tt and 27 C. A start-up node held high by a MIM capacitor during a supply ramp, and by a pfet while
the reference is off, pulls the pfet gates down until the loop carries current, and is then emptied,
so the branch carries no current once the loop runs.

## Results

All figures come from one run of `signoff run` on `signoff/antsix.toml` and
`signoff/antsix_section_370.toml`, the clean CI run of commit b3d7f65 in a fresh clone, except where
a line names another run, with section_370 extracted from its layout by Magic (fingers merged, see
below) and every other cell from its schematic, at the three corners of the specification: tt
(1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and MIM high) and fast_hot (ff, 1.98 V,
85 C, resistors and MIM low). Each row that trims runs its own trim search at its corner, and the
rows of the one-time trim also trim once at 27 C and 1.8 V. The rows with 30 seeds run mismatch at
slow_cold (the offset at tt, and the second trim yield at fast_hot). Every row runs with pd and
ref_int low through 1 kOhm, except the power-down rows and the rows marked "with ref_int high",
which are the project's own.

| Figure | tt | slow_cold | fast_hot | Limit | Status |
|---|---|---|---|---|---|
| -3 dB cutoff after trim | 254.9 MHz | 248.7 MHz | 246.5 MHz | 240 to 260 MHz | met with a trim at the corner, and after the production trim (below) |
| trim code picked | 5 | 2 | 10 | | |
| passband ripple, 1 to 150 MHz | 0.37 dB | 0.84 dB | 0.46 dB | at most 1 dB | met |
| attenuation at 500 MHz | 29.7 dB | 31.8 dB | 29.3 dB | at least 24 dB (27 stretch) | met |
| attenuation at 500 MHz, worst of 30 seeds | | 28.8 dB | | at least 24 dB (project) | met |
| attenuation at twice the cutoff, worse of codes 0 and 1, ss with resistors and MIM high at 1.62 and 1.98 V and -40, 27 and 85 C | | 28.4 dB | | at least 24 dB (project) | met |
| cutoff at the code trimmed once at 27 C and 1.8 V, ff with resistors and MIM low at 85 C and 1.62, 1.8 and 1.98 V | | | 242.2, 245.5 and 246.5 MHz | 240 to 260 MHz (project) | met |
| mismatch seeds in the window (30) | | 30 of 30 | 30 of 30 | at least 0.966 (fast_hot: project) | met |
| THD, 400 mVpp differential 40 MHz tone at the input | -43.5 dBc | -37.2 dBc | -46.3 dBc | at most -36 dBc (-40 stretch) | met with a trim at the corner; missed after the one-time trim at 27 C and 1.8 V with the TIA at 0.85 V: -35.92 dBc at slow_cold, seed 116 of 130 (`make thd-seeds`), open; stretch missed at slow_cold |
| THD, worst of 30 seeds trimmed at the corner at 0.90 V, TIA common mode at 0.85, 0.90 and 0.95 V | | -36.2 dBc (at 0.85 V) | | at most -36 dBc | met |
| THD, worst of the same 30 seeds at the code trimmed once at 27 C and 1.8 V | | -36.2 dBc (at 0.85 V) | | at most -36 dBc | met over these 30 seeds; missed over 130 (row above) |
| THD, worst of codes 0, 1 and 2 without a trim, TIA common mode at 0.85 V | | -36.8 dBc (code 2) | | at most -36 dBc (project) | met |
| output noise, 1 to 250 MHz (.noise) | 0.62 mVrms | 0.52 mVrms | 0.67 mVrms | at most 0.8 mVrms | met |
| output noise, ss with resistors and MIM high at 1.62 and 1.98 V and 27 and 85 C | | 0.780 mVrms (85 C, 1.62 V) | | at most 0.8 mVrms (project) | met |
| passband gain at 20 MHz | +0.10 dB | -0.38 dB | +0.42 dB | ±1 dB at tt, ±2 dB | met |
| supply current at 1.8 V | 3.06 mA | | | at most 4 mA | met |
| ring-down 10 ns after a held step | 46.2 dB | 42.9 dB | 53.2 dB | at least 40 dB | met (code 15 the worst) |
| ring-down, worst of 30 seeds | | 41.8 dB | | at least 40 dB | met |
| differential output after the supply ramp | 0.0 mV | 0.0 mV | 0.0 mV | at most 20 mV | met |
| the same, worst of 30 seeds | | 14.8 mV | | at most 20 mV | met |
| least VDS - VDSAT over the full-scale tone | 156 mV | 62 mV | 137 mV | at least 50 mV (project) | met |
| cutoff drift at the 27 C code | 0.0% | -0.45% | -2.81% | ±2.5% (project) | missed at fast_hot |
| bank capacitance after power-up | -0.32 LSB | -0.28 LSB | -0.40 LSB | ±0.5 LSB (project) | met |
| Q370 extracted against schematic, code 6 | +3.2% | +3.7% | +1.7% | ±5% (project) | met |
| code read by the banks after the ramp and reset (register in Icarus) | 6 | 6 | 6 | 6 (project) | met |
| model against the chain on the -3 dB point, codes 0, 3, 6, 10 and 15 | 0.38% | 0.61% | 0.79% | at most 3% | met |
| peak SNDR of the model over input level (noise fitted from .noise, 1 to 500 MHz) | 41.1 dB | 39.1 dB | 41.8 dB | reported (stretch) | |
| logic bench failures and unknown outputs after reset | 0 and 0 | | | 0 | met |
| register flow: violations, setup slack (slow), hold slack (fast) | 0, 12.62 ns, 0.100 ns | | | 0, at least 0, at least 0 | met |
| offset, sigma of 30 seeds (untrimmed) | 5.8 mV | | | reported | |
| output common mode | 0.86 V | 0.72 V | 1.02 V | reported | |
| area of section_370 (drawn) | 17845 um² | | | reported | |
| supply current in power-down, worse of both reference modes | 0.002 uA | 0.0001 uA | 0.38 uA | at most 10 uA (project) | met |
| current into an output held at 0 V or vdd in power-down | 0.007 uA | 0.005 uA | 0.010 uA | at most 1 uA (project) | met |
| wake-up from pd, bias from the iref pin | 0.30 us | 0.28 us | 0.31 us | at most 1 us (project) | met |
| wake-up from pd, bias from antsix_iref | 0.58 us | 0.64 us | 0.54 us | at most 1 us (project) | met |
| output common mode 1 us after each wake of the mode changes, from settled | 0.22 mV | 0.44 mV | 0.11 mV | at most 5 mV (project) | met |
| largest tail current over settled in the mode changes | 1.12 | 1.07 | 1.14 | at most 1.2 (project) | met |
| antsix_iref 10 us after the supply reaches 1.62 V, from settled, ramps of 1 and 100 us | 0.04% | 0.0001% | 0.02% | at most 2% (project) | met |
| the same, worst of 30 seeds | | 0.0009% | | at most 2% (project) | met |
| antsix_iref current into the bias diode | 9.99 uA | 7.25 uA | 13.39 uA | reported (stretch) | |
| the same, sigma/mean of 30 seeds | | 3.4% | | reported (stretch) | |
| with ref_int high: -3 dB cutoff after trim (code) | 255.1 MHz (5) | 249.6 MHz (3) | 251.3 MHz (9) | 240 to 260 MHz (project) | met with a trim at the corner |
| with ref_int high: passband ripple | 0.37 dB | 0.89 dB | 0.40 dB | at most 1 dB (project) | met |
| with ref_int high: attenuation at 500 MHz | 29.7 dB | 33.4 dB | 27.7 dB | at least 24 dB (project) | met |
| with ref_int high: THD, 400 mVpp tone at the input | -43.6 dBc | -37.7 dBc | -46.2 dBc | at most -36 dBc (project) | met |
| with ref_int high: output noise, 1 to 250 MHz | 0.62 mVrms | 0.56 mVrms | 0.66 mVrms | at most 0.8 mVrms (project) | met |
| with ref_int high: supply current at 1.8 V | 3.10 mA | | | at most 4 mA (project) | met |

Sections 262 and 370 run at 1.5 times the current of section 195, at two thirds of its impedance,
which is what brought the noise from 0.79 to 0.66 mVrms at fast_hot (integrated then to 239.9 MHz). The function bench also prints
each tail's and sink's current per width against the bias diode's. Over the three corners the tails
carry 0.86 to 1.02 of it and the sinks 1.02 to 1.11, which misses the aim of 3% and is listed in
[signoff/pending](signoff/pending) with the reason.

A part on the tester is trimmed once, at 27 C and 1.8 V, and keeps that code at every other
temperature and supply. The run of `make production-trim` on commit fb5a505, with the pin as
reference and section_370 extracted ([doc/crossings.rst](doc/crossings.rst)), keeps the cutoff
within 240 to 260 MHz at every process, temperature and supply, from 242.2 MHz (ff with resistors
and MIM low, 85 C, 1.62 V) to 256.4 MHz (ff, -40 C, 1.98 V). The `cutoff_one_time_trim` row holds
the ff case in CI. The cutoff at a fixed code still drifts by -2.81% from 27 C to fast_hot, which
misses the project's `trim_drift` row; it stands in [signoff/pending](signoff/pending).

Each section's f0 moves with the code by nearly the same ratio, section 195's a little faster and
section_370's no faster than section 262's, so a slow part that trims to code 0 or 1 keeps its stop
band. The attenuation at twice the cutoff at codes 0 and 1 is at least 28.4 dB at the slow process
over its supply and temperature, and the 30 seeds at slow_cold, which trim to codes 1 to 3, keep at
least 28.8 dB at 500 MHz (the CI run above, section_370 extracted). Section_370's CA carries more of
its bank's switched capacitance than its CB, so Q370 falls toward code 0, which lowers the peaking
near 250 MHz at the slow process's codes, and rises toward code 15, where the ring-down rows have
their least margin ([doc/biquad.rst](doc/biquad.rst)).

The THD rows take a 400 mVpp differential tone at the input, from the TIA's 200 Ohm source. The
output carries that tone times the gain at 40 MHz, which is under 0 dB at slow_cold, so an ADC
driven to 400 mVpp at the output takes a larger input there than these rows cover. The 30 seeds at
slow_cold are trimmed at the corner with the TIA's common mode at 0.90 V and take the tone at 0.85,
0.90 and 0.95 V (worst -36.2, -36.5 and -36.7 dBc). At the slow process THD worsens by about 0.4 dB
with each code step up: codes 0, 1 and 2 at 0.85 V without a trim read -37.7, -37.3 and -36.8 dBc.
A part trimmed once at 27 C and 1.8 V (Trim procedure, below) may hold at -40 C and 1.62 V a code
one above the one that a trim there would pick. Of the 30 seeds of CI, five do, and none falls under
-36 dBc (worst -36.2 dBc, thd_one_time_trim row). Of 130 seeds at slow_cold (`make thd-seeds` on
commit 89dcd90, section_370 extracted), 21 do, and seed 116, trimmed once to code 1 where the
corner's trim picks code 0, reads -35.92 dBc at 0.85 V, -36.23 dBc at 0.90 V and -36.39 dBc at
0.95 V. The THD row is therefore missed after the one-time trim with the TIA at 0.85 V, and stands
open in [signoff/pending](signoff/pending).

The rows with ref_int high, like the others, run their own trim search at each corner, so they hold
for a part trimmed at its own temperature and supply. After one trim at 27 C and 1.8 V with ref_int
high the cutoff leaves the window at -40 C and at ff, 85 C, so ref_int high is not for a part that
is trimmed once in production. `make production-trim` runs with the pin as reference and does not
measure this case. At slow_cold with ref_int high the trim picks code 3 instead of 2, and the least
VDS - VDSAT over the full-scale tone is 44.8 mV, under the 50 mV that the headroom row holds with
the pin (thd bench, not a row), while THD reads -37.7 dBc. The supply current with ref_int high
counts antsix_iref (about 0.04 mA) and the bench's generator, which still delivers its 10 uA into
the shunted pin.

The noise rows are integrated from .noise at the output with the TIA's 200 Ohm source resistors
made noiseless, so they hold the noise of the macro alone, every device and resistor of the chain
included. The sweep is linear in 1 MHz steps and ends on 250 MHz, since a decade sweep stops at its
last point under the stop frequency (239.9 MHz) and leaves out the band where the density is
highest. The slow process is noisiest when hot: 0.780 mVrms at 85 C and 1.62 V, where the part
trims to code 1 (257 MHz); held at code 2 it reads 0.798 mVrms (a scratch `signoff sim` run with
the code forced, section_370 extracted). The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its margin
and source, and the plots. Every open item, with its figure and cause, is listed in
[signoff/pending](signoff/pending).

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and judges
every row of the specification from the project's own benches. Only a run whose last line is
`SIGNOFF PASS` is signed off. Today the runs end `SIGNOFF OPEN`, because the items in
`signoff/pending` are still open.

## Extracted view

`make layout` draws section_370, extracts it flattened with Magic (capacitance only) and writes
two files into `build/layout` with `layout/antsix_netlist.tcl`.

| File | Contents |
|---|---|
| `antsix_section_370.spice` | the extraction with parallel fingers merged, which signoff simulates through the cell's `extracted` key after checking it against the schematic |
| `antsix_section_370_wells.spice` | what the extraction gives each p-well of M2 (ep and en to vdd), as parameters that the decks load |

Fingers with the same model, L, gate, bulk and pair of diffusion nets become one device with W
summed and nf the count, which is also how LVS compares them. Each finger is turned to the merged
device's drain before its AD, AS, PD and PS are added, because Magic draws half of them the other
way round, and dummies with drain, gate and source on one net are dropped. The 294 fingers become
22 transistors. The merge never uses m, because copies made with m share one mismatch draw, while
one merged device draws once for its whole area, as the fingers' draws do on average. signoff reads
the netlist's capacitors as plain numbers at every corner, so the p-well junctions, which follow the
corner, stay out of it: antsix_loads adds the kit's junction less what Magic gave.

## Using the macro in a deck

The netlists need the kit's combined models, which are also the models that signoff loads:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
```

The well loads in `cells/antsix_loads.spice` are computed from junction parameters
(`sw_pw_dnw_cj` and its kin) that only the combined models define, so a deck with the models of
`libs.tech/ngspice` stops with "Undefined parameter". ngspice must also find the kit's
`libs.tech/combined/spinit`, copied as `.spiceinit`, in the folder it is started in. It sets
`ngbehavior=hsa`, as signoff does, and without it the cutoff at code 6 comes out 5.7% low.

`cells/antsix.spice` includes every cell of the macro with section_370 from its schematic. For the
extracted section, which every row of the results was measured with, run `make layout` and include
the cells one by one, with `build/layout/antsix_section_370.spice` in place of
`cells/antsix_section_370.spice` and `build/layout/antsix_section_370_wells.spice` after it, and
set three parameters on the instance:

```
xfilter inp inn outp outn iref trim0 trim1 trim2 trim3 pd ref_int vdd vss antsix_filter
+ given370p={antsix_section_370_ep_vdd} given370n={antsix_section_370_en_vdd} wire370=0
```

| Parameter | Schematic | Extracted | Description |
|---|---|---|---|
| given370p, given370n | 0 | `{antsix_section_370_ep_vdd}`, `{antsix_section_370_en_vdd}` | p-well capacitance of section_370 that the netlist already holds, in F |
| wire370 | 1 | 0 | 1 adds the estimated wiring of section_370, 0 leaves it to the extraction |

`benches/antsix_example.sp` is such a deck, with the extracted section. It drives the macro from a
200 Ohm differential source at 0.9 V common mode, feeds 10 uA into iref, holds code 6 on the trim
pins and pd and ref_int low through 1 kOhm, loads each output with 0.5 pF, and prints the -3 dB cutoff, the attenuation at
500 MHz, and the output swing and THD of a 400 mVpp tone at 40 MHz at the input. From the project's root:

```
$ cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
$ ngspice -b benches/antsix_example.sp
```

The run takes 19.4 s of CPU time on the machine of the CI figures below, 1.3 yardsticks, and prints
the following at tt. For the schematic view, `cells/antsix.spice` is included in place of the cells and
the three parameters are left out.

| Figure | section_370 extracted | section_370 schematic |
|---|---|---|
| `cutoff_mhz` | 246.2 | 245.6 |
| `atten500_db` | 32.2 | 31.9 |
| `vout_mvpp` | 404.4 | 404.4 |
| `thd_dbc` | -43.3 | -43.3 |

The reference is a constant 10 uA, where the benches use the PTAT/R generator of
`benches/antsix_fixture.spice`, so the cutoff differs by 0.4 MHz from that of code 6 at tt, 27 C and 1.8 V
in `make production-trim` (245.8 MHz, commit fb5a505, section_370 extracted). The test suites
run the deck in a folder that holds only the `.spiceinit`.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and
the faults check passes only when the named check fails on that copy. The figures are those of the
faults check in the signoff run of the results above, with section_370 extracted and the other
cells from their schematics.

| Fault | Slip | Caught by |
|---|---|---|
| `section262_cb_on_vc` | section_262's CB bank wired to vc instead of x | `stability` (-19.4 to -21.8 dB) |
| `outbuf_on_vc` | the output buffer fed from section_370's vc nodes instead of x | `model_cutoff` (22.2% to 22.9%): the chain's cutoff moves and the model, fitted on the block benches, does not |
| `trim_reg_reset_zero` | the trim register resets to code 0 | `logic_bench` (181 failed checks) |
| `trim_reg_falling_edge` | the trim register's code register loads on the falling edge of `clk` | `logic_bench` (207 failed checks) |
| `iref_startup_gate` | antsix_iref's start-up switch gated by onb instead of on, so the branch that pulls the pfet gates down is off while the reference runs | `ref_startup` (100% at tt and slow_cold): the loop stays at zero current after the supply ramps |
| `section370_cb_drawn_as_ca` | section_370's CB bank drawn with CA's sizes | LVS of `antsix_section_370` (CB's plates drawn at CA's areas), which would also stop the extraction that every row simulates |

## Building and testing

The tools are ngspice 45, xschem, Magic, Netgen, KLayout (for DRC inside signoff and the layout
picture), Icarus Verilog 13 (the model's tests, the logic benches and the register in the startup
bench), Verilator 5 with a C++ compiler (the model bench), Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (the register's flow), signoff, Tcl 8.6 with tcllib, GNU
make and the sky130A PDK under `$PDK_ROOT`. The plots need gnuplot (Debian's gnuplot-nox).

| Command | What it does |
|---|---|
| `make` | netlists the biquad from its xschem schematic into `build/xschem` |
| `make layout` | draws section_370 in Magic into `build/layout` (GDS and .mag, never committed), extracts it and writes the merged netlist that signoff simulates |
| `make layout-png` | renders `doc/antsix_section_370.png` from that GDS |
| `make sim` | builds the netlists and the layout, then runs function, startup, stopband, trim, thd, thd_tia, thd_low, noise, stability, powerdown and reference at one corner (`CORNER=tt`), side by side on every core (`SIM_JOBS`) |
| `make blocks` | runs the block bench of each section at one corner: f0 and Q at codes 0, 6 and 15, and THD at 40 MHz |
| `make crossings` | runs the shortest bench of each block at the crossings, outside CI |
| `make production-trim` | trims once at 27 C and 1.8 V at each process and reports the cutoff over temperature and supply, outside CI |
| `make thd-seeds` | runs the thd_tia bench over 130 mismatch seeds at slow_cold (`THD_SEEDS`), each trimmed at the corner and once at 27 C and 1.8 V, outside CI |
| `make model-params` | runs the model bench at tt and writes `model/antsix_filter_tt.params` for the logic bench |
| `make thd-levels` | runs THD against input level on the transistors at the three corners, outside CI |
| `make plots` | draws the datasheet's plots in `doc/plots/` from a signoff run (`PLOT_RUNS`), the THD levels and the production trim |
| `make unit` | builds the netlists and the layout, then runs the Tcl test suites (`tests/run_tests.tcl`) |
| `make test` | what CI runs: netlists, layout, the test suites, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

CI calls `.ci/run`, which installs the Debian packages it needs and runs `make test`. The clean
run of commit b3d7f65 in a fresh clone with shared/ beside it and an empty HOME, which the results
above come from, took 7 min 51 s on an 8-core AMD EPYC and 43.3 minutes of CPU time (user 41 min
6 s, sys 2 min 13 s). CPU time is also counted in yardsticks, the user time of
`signoff sim signoff/antsix.toml thd --corner tt --samples 0 --schematic` in a worktree of commit
c39769b after `make`. On that machine, otherwise idle, the yardstick read 9.07 to 11.86 s over six
runs just before and after the CI run (median 9.73 s), so the run took about 267 yardsticks, and
219 to 287 over that spread. CI must stay within 30 minutes on 8 cores and 430 yardsticks, so that a
machine with 2 cores finishes well inside CI's 120 minutes. The count depends on the machine: the
clean run of db4ab43, with the same benches less the THD at the one-time trim's code, took 87.5
minutes of CPU time on an 8-core 2.0 GHz Intel Xeon where the yardstick's median was 15.46 s, about
340 yardsticks, and the clean run of b107811, with nearly the same benches, took 165 minutes on an
8-core 2.0 GHz AMD EPYC where the yardstick read about 19.2 s, about 515 yardsticks. Most of the
time goes to the 30-seed runs (the THD of each seed at three common modes, at the codes of both
trims where they differ, and its ring-down at three codes the most), the benches at three corners
and the planted faults, and antsix_bias (about 70 transistors) and antsix_iref (about 30) are in
every chain simulation whether pd and ref_int are used or not.

The test suites print one closing line, `N passed, N failed`. A case that fails and is listed in
`tests/known_misses.txt` is printed as a listed miss and does not fail the run.

## Trim procedure

`trim/antsix_trim.tcl` reads a table with the header `code,gain25_db,gain250_db` and exactly 16 rows,
one for each decimal code from 0 to 15, in any order. It returns the code whose 250 MHz gain,
relative to its 25 MHz gain, is nearest -3 dB, and the lower code on a tie. A missing or garbled
table, and a best code more than 0.48 dB from -3 dB, are errors that name their cause.

```
$ tclsh trim/antsix_trim.tcl measured.csv
6
```

From Tcl, `source trim/antsix_trim.tcl` and call `antsix::trim::pick_file measured.csv` or
`antsix::trim::pick $text`.

## Trim register

`rtl/antsix_trim_reg.sv` holds the code on the chip. The configuration interface puts a code on
`data` and raises `load` for one cycle of `clk`, and the code is taken on that rising edge. An
active-low `rst_n` returns the code to 6 at once, whatever the clock does. Its release passes a
two-flop synchroniser, so `rst_n` may rise at any phase of `clk`. The code register leaves reset on
the second rising edge of `clk` after `rst_n` rises, or on the third when the release falls too
close before an edge for the first stage to take it, and a load is taken from the edge after that.
For example, with `rst_n` rising 5 ns after an edge, the next two edges release the register and a
load held over the third edge is taken there. The code reaches the banks as static levels, so a new
code changes the cutoff on the spot, and codes should be written while the channel is idle.

| Port | Direction | Description |
|---|---|---|
| clk | in | configuration clock, at most 50 MHz |
| rst_n | in | reset to code 6, active low, asserted at once and released through a two-flop synchroniser, at any phase of `clk` |
| load | in | takes `data` on the next rising edge of `clk` |
| data[3:0] | in | new code |
| trim[3:0] | out | code to the six banks (`trim0` to `trim3` of antsix_filter) |

The interface timing comes from the register's stock OpenROAD flow on sky130hd (flow bench), at
its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate and 0.2 ns of
clock uncertainty, measured at the ports against `clk`.

| Parameter | Min | Unit |
|---|---|---|
| `clk` period | 20 | ns |
| `data` setup to `clk` | 3.4 | ns |
| `load` setup to `clk` | 2.6 | ns |
| `data`, `load` hold after `clk` | 0 | ns |

The flow's own hold figures are negative (-1.11 ns for `data` at the slow corner), so a hold of
zero keeps a margin. The setup figures include the hold buffers that the fast corner needs.

`rst_n` is a false path in the constraints, because the synchroniser takes its release at any
phase. The synchroniser's output is timed to the code register's reset pins as a recovery and
removal check inside the block. A release that comes within the first stage's setup or hold
window of an edge may leave that stage metastable, and the second stage has a whole cycle of
`clk` to let it settle.

## Model

`model/antsix_filter.sv` is a real-number SystemVerilog model of the chain for records that are
too long for the transistors. Each section is a second-order state space with its f0, Q, gain, a
zero or its follower's pole, a cubic input term and an input-referred noise density, and the
output buffer is a gain with one pole. The model bench (`benches/antsix_model.tcl`) simulates each
section at the corner with its real load and at the common mode that the stage before it gives in
the chain, at codes 0, 6 and 15, fits the model to those runs, and runs the model in Verilator. The
fit is quadratic in the code, so it is exact at the three codes it is fitted on, and the bench
prints the worst difference between the model's -3 dB point and the chain's at codes 0, 3, 6, 10
and 15 (`cutoff_error_pct`). It also prints the peak SNDR over input level from records of 65536
samples at 1 GS/s (`dr_db`). The model's noise is white at each section input, with the density
that gives the section's .noise from 1 to 500 MHz, the ADC's Nyquist band. The records count all
of the model's output noise, folded into that band by the sampling, and the bench prints it beside
the chain's .noise over the same band. Icarus gives the same figures from the same parameters, but
takes about forty times as long over the records.

The model steps at 0.125 ns. A follower pole whose time constant is under T/pi (0.0398 ns) lies
above the model's Nyquist rate. The fit writes such a pole as zero, which is no pole, and the model
stops with an error on a time constant between zero and T/pi, or below zero, at any code.

`model/antsix_filter_tt.params` holds the parameters at tt for the logic bench. It is written by
`make model-params` and must not be edited by hand.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the biquad leaf and its symbol |
| `cells/` | the other cells as SPICE subcircuits, the sections, the estimated loads, `antsix_filter` and `antsix.spice`, which includes them all |
| `layout/` | the Magic script that draws section_370, the extraction script, the merged netlist writer, and the script of its picture |
| `benches/` | the bench fixture, the Tcl command benches, their SystemVerilog testbenches, the configurations of the crossings and the THD levels, and the example deck `antsix_example.sp` |
| `model/` | the real-number model and its parameters at tt |
| `rtl/` | the trim register |
| `flow/` | the register's stock OpenROAD flow: its configuration, constraints and script |
| `trim/` | the trim procedure |
| `signoff/` | the configurations, the locked limits and the open items |
| `tests/` | Tcl test suites, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, design documents, and the plots with their generator in `doc/plots/` |
