# antsix

antsix is a hard macro for the receive channel of a LiDAR chip on SKY130. It is a sixth-order,
inductor-less 250 MHz anti-aliasing low-pass filter that sits between the channel's transimpedance
amplifier (TIA) and a 1 GS/s ADC. Three biquads of one topology, the positive-feedback active
inductor, are cascaded with the poles 195 MHz/Q 0.6, 262.5 MHz/Q 1.0 and 370 MHz/Q 1.7. One 4-bit
code scales every capacitor of every section, and a Tcl procedure picks that code in production from
the gains a tester measures at 25 and 250 MHz. The 370 MHz section is drawn in Magic and every row is
measured with it extracted.

```
             iref (10 uA, PTAT/R)
               |
         antsix_bias: tails and follower sinks of every stage
               |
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
| inp, inn | in | differential input from the TIA, common mode 0.90 V (0.85 to 0.95 V) |
| outp, outn | out | to the ADC, 400 mVpp differential full scale |
| iref | in | reference current, 10 uA at 27 C, PTAT, into a diode-connected nfet |
| trim0 to trim3 | in | cutoff code, 1.8 V CMOS, static, nominal code 6 |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## Results

All figures come from one run of `signoff run` on `signoff/antsix.toml` and
`signoff/antsix_section_370.toml` (`make signoff`), with section_370 extracted from its layout by
Magic and every other cell from its schematic, at the three corners of the specification: tt
(1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and MIM high) and fast_hot (ff, 1.98 V,
85 C, resistors and MIM low). Each row that trims runs its own trim search at its corner. The
rows with 30 seeds run mismatch at slow_cold (the offset at tt).

| Figure | tt | slow_cold | fast_hot | Limit | Status |
|---|---|---|---|---|---|
| -3 dB cutoff after trim | 253.2 MHz | 253.0 MHz | 249.8 MHz | 240 to 260 MHz | met |
| trim code picked | 7 | 1 | 15 | | |
| passband ripple, 1 to 150 MHz | 0.58 dB | 0.72 dB | 0.37 dB | at most 1 dB | met |
| attenuation at 500 MHz | 33.4 dB | 28.7 dB | 35.9 dB | at least 24 dB (27 stretch) | met |
| mismatch seeds in the window (30) | | 29 of 30 | | at least 0.966 | met |
| THD, 400 mVpp differential at 40 MHz | -43.4 dBc | -38.2 dBc | -45.7 dBc | at most -36 dBc (-40 stretch) | met (stretch missed at slow_cold) |
| THD, worst of 30 seeds | | -37.0 dBc | | at most -36 dBc | met |
| output noise, 1 to 250 MHz (.noise) | 0.71 mVrms | 0.56 mVrms | 0.79 mVrms | at most 0.8 mVrms | met |
| passband gain at 20 MHz | +0.10 dB | -0.36 dB | +0.35 dB | ±1 dB at tt, ±2 dB | met |
| supply current at 1.8 V | 2.47 mA | | | at most 4 mA | met |
| ring-down 10 ns after a held step | 53.3 dB | 42.0 dB | 59.9 dB | at least 40 dB | met |
| ring-down, worst of 30 seeds | | 40.5 dB | | at least 40 dB | met |
| differential output after the supply ramp | 0.0 mV | 0.0 mV | 0.0 mV | at most 20 mV | met |
| the same, worst of 30 seeds | | 13.2 mV | | at most 20 mV | met |
| least VDS - VDSAT over the full-scale tone | 156 mV | 59 mV | 137 mV | at least 50 mV (project) | met |
| cutoff drift at the 27 C code | 0.0% | +0.2% | -2.6% | ±2.5% (project) | missed at fast_hot |
| bank capacitance after power-up | -0.32 LSB | -0.28 LSB | -0.41 LSB | ±0.5 LSB (project) | met |
| Q370 extracted against schematic, code 6 | +4.8% | +3.2% | +5.9% | ±5% (project) | missed at fast_hot |
| offset, sigma of 30 seeds (untrimmed) | 7.6 mV | | | reported | |
| area of section_370 (drawn) | 13075 um² | | | reported | |

The noise row is integrated from .noise at the output with the TIA's 200 Ohm source resistors made
noiseless, so it holds the noise of the macro alone, every device and resistor of the chain
included. The model, the trim register, its flow and the datasheet are not built yet. Every open
item, with its figure and cause, is listed in [signoff/pending](signoff/pending).

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and judges
every row of the specification from the project's own benches. Only a run whose last line is
`SIGNOFF PASS` is signed off. Today the runs end `SIGNOFF OPEN`, because the items in
`signoff/pending` are still open.

## Building and testing

The tools are ngspice 45, xschem, Magic, Netgen, KLayout (for DRC inside signoff and the layout
picture), signoff, Tcl 8.6 with tcllib, GNU make and the sky130A PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | netlists the biquad from its xschem schematic into `build/xschem` |
| `make layout` | draws section_370 in Magic into `build/layout` (GDS and .mag, never committed) |
| `make layout-png` | renders `doc/antsix_section_370.png` from that GDS |
| `make sim` | runs function, startup, trim, thd, noise and stability at one corner (`CORNER=tt`) |
| `make blocks` | runs the block bench of each section at one corner: f0 and Q at codes 0, 6 and 15, and THD at 40 MHz |
| `make crossings` | runs the shortest bench of each block at the crossings, outside CI |
| `make production-trim` | trims once at 27 C and 1.8 V at each process and reports the cutoff over temperature and supply, outside CI |
| `make unit` | runs the Tcl test suites (`tests/run_tests.tcl`) |
| `make test` | what CI runs: netlists, layout, the test suites, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

CI calls `.ci/run`, which installs the Debian packages it needs and runs `make test`. A whole run
takes about 15 minutes on 8 cores, most of it in the 30-seed runs with the extracted section.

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

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the biquad leaf and its symbol |
| `cells/` | the other cells as SPICE subcircuits, the sections, the estimated loads, `antsix_filter` and `antsix.spice`, which includes them all |
| `layout/` | the Magic script that draws section_370, and the script of its picture |
| `benches/` | the bench fixture, the Tcl command benches, and the crossings configuration |
| `trim/` | the trim procedure |
| `signoff/` | the configurations, the locked limits and the open items |
| `tests/` | Tcl test suites, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design documents |
