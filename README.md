# antsix

antsix is a hard macro for the receive channel of a LiDAR chip on SKY130. It is a sixth-order,
inductor-less 250 MHz anti-aliasing low-pass filter that sits between the channel's transimpedance
amplifier (TIA) and a 1 GS/s ADC. Three biquads of one topology, the positive-feedback active
inductor, are cascaded with the poles 195 MHz/Q 0.6, 262.5 MHz/Q 1.0 and 370 MHz/Q 1.7. One 4-bit
code scales every capacitor of every section, and a Tcl procedure picks that code in production from
the gains a tester measures at 25 and 250 MHz.

```
             iref (10 uA, PTAT/R)
               |
         antsix_bias: tails and follower sinks of every stage
               |
 TIA  --->  section_195 -> F -> section_262 -> F -> section_370 ---> antsix_outbuf ---> ADC
 inp/inn    Q 0.63             Q 1.05             Q 1.79          (follower)          outp/outn
 (200 Ohm)  2 banks            2 banks            2 banks                             (0.5 pF each)
              ^                  ^                  ^             F = antsix_follower
              +------ trim[3:0], one code for all six banks
```

The biquad, its analysis and the chosen values are in [doc/biquad.rst](doc/biquad.rst). The plan's
review and what became of each finding are in [doc/design_review.rst](doc/design_review.rst), and the
failures met on the way in [doc/design_notes.rst](doc/design_notes.rst).

## Ports of antsix_filter

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | differential input from the TIA, common mode 0.90 V |
| outp, outn | out | to the ADC, 400 mVpp differential full scale, common mode 0.91 V at tt (0.74 V at slow_cold, 1.09 V at fast_hot) |
| iref | in | reference current, 10 uA at 27 C, PTAT, into a diode-connected nfet |
| trim0 to trim3 | in | cutoff code, 1.8 V CMOS, static, nominal code 6 |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## Results

All figures come from one run of `signoff run signoff/antsix.toml` (`make signoff`) on the
schematic netlists, at the three corners of the specification: tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C, resistors and MIM high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIM low). No
layout exists yet. Each row that trims runs its own trim search at its corner.

| Figure | tt | slow_cold | fast_hot | Limit | Status |
|---|---|---|---|---|---|
| -3 dB cutoff after trim | 250.6 MHz | 247.4 MHz | 250.5 MHz | 240 to 260 MHz | met |
| trim code picked | 6 | 3 | 10 | | |
| passband ripple, 1 to 150 MHz | 0.40 dB | 0.69 dB | 0.26 dB | at most 1 dB | met |
| attenuation at 500 MHz | 31.4 dB | 35.2 dB | 27.5 dB | at least 24 dB (27 stretch) | met |
| mismatch seeds in the window (30) | | 30 of 30 | | at least 0.966 | met |
| THD, 400 mVpp differential at 40 MHz | -39.6 dBc | -32.7 dBc | -42.9 dBc | at most -36 dBc (-40 stretch) | missed at slow_cold |
| output noise, 1 to 250 MHz (.noise) | 0.58 mVrms | 0.52 mVrms | 0.59 mVrms | at most 0.8 mVrms | met |
| passband gain at 20 MHz | -0.07 dB | -0.13 dB | +0.14 dB | ±1 dB at tt, ±2 dB | met |
| supply current at 1.8 V | 2.61 mA | | | at most 4 mA | met |
| ring-down 10 ns after a held step | 53.7 dB | 47.3 dB | 57.1 dB | at least 40 dB | met |
| differential output after the supply ramp | 0.0 mV | 0.0 mV | 0.0 mV | at most 20 mV | met |
| offset, sigma of 30 seeds (untrimmed) | 7.2 mV | | | reported | |

The model, the trim register, its flow and the layout of the 370 MHz section are not built yet.
Every open item, with its figure and cause, is listed in [signoff/pending](signoff/pending).

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and judges
every row of the specification from the project's own benches. Only a run whose last line is
`SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`, because the items in
`signoff/pending` are still open.

## Building and testing

The tools are ngspice 45, xschem, signoff, Tcl 8.6 with tcllib, GNU make and the sky130A PDK under
`$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | netlists the biquad from its xschem schematic into `build/xschem` |
| `make sim` | runs function, startup, trim, thd, noise and stability at one corner (`CORNER=tt`) |
| `make blocks` | runs the block bench of each section at one corner: f0 and Q at codes 0, 6 and 15, and THD at 40 MHz |
| `make unit` | runs the Tcl test suites (`tests/run_tests.tcl`) |
| `make test` | what CI runs: netlists, the test suites, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

CI calls `.ci/run`, which installs the Debian packages it needs and runs `make test`.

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
| `cells/` | the other cells as SPICE subcircuits, the sections, `antsix_filter` and `antsix.spice`, which includes them all |
| `benches/` | ngspice decks, the bench fixture, and the Tcl command benches |
| `trim/` | the trim procedure |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | Tcl test suites, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design documents |
