antsix datasheet
================

antsix is a hard macro for the receive channel of a LiDAR chip on SKY130. It is a sixth-order,
inductor-less 250 MHz anti-aliasing low-pass filter that sits between the channel's
transimpedance amplifier and a 1 GS/s ADC. Three biquads of one topology, the positive-feedback
active inductor, are cascaded with the poles 195 MHz/Q 0.6, 262.5 MHz/Q 1.0 and 370 MHz/Q 1.7. A
4-bit code scales every capacitor of every section together, and a Tcl procedure picks that code
in production from two gains that the tester measures. The code is held by a small register on the
chip's configuration interface.

Block diagram
-------------

::

                 iref (10 uA at 27 C, PTAT)      pd, ref_int
                   |                               |
             antsix_bias + antsix_iref: tails and follower sinks of every stage, wake-up boost
                   |                                                   | pd
     TIA  --->  section_195 -> F -> section_262 -> F -> section_370 ---> antsix_outbuf ---> ADC
     inp/inn    Q 0.6              Q 1.0              Q 1.7           (follower)          outp/outn
     (200 Ohm)  2 banks            2 banks            2 banks                             (0.5 pF each)
                  ^                  ^                  ^             F = antsix_follower
                  +------------------+------------------+
                                     |
                           trim[3:0], one code for all six banks
                                     |
     configuration interface ---> antsix_trim_reg (resets to code 6)

Each section is a source-degenerated nfet pair that drives a load made of a stacked cross-coupled
pair and a follower. Its bias resistor sets Q and its two capacitor banks set f0. The analysis and
the values are in ``biquad.rst``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - differential input from the TIA, common mode 0.90 V (0.85 to 0.95 V), full scale 400 mVpp
       differential from the TIA's 200 Ohm source
   * - outp, outn
     - out
     - to the ADC, the input times the passband gain, 0.5 pF load on each side
   * - iref
     - in
     - reference current into a diode-connected nfet, 10 uA at 27 C, PTAT and set by a
       res_high_po resistor: I = 0.1 V·(T/300.15 K)/R
   * - trim0 to trim3
     - in
     - cutoff code from antsix_trim_reg, 1.8 V CMOS, static in operation
   * - pd
     - in
     - power-down, 1.8 V CMOS, active high: every stage off, outputs high impedance, iref pin
       shunted to vss; the macro is back within the wake-up time of pd falling
   * - ref_int
     - in
     - reference select, 1.8 V CMOS, static, changed only while pd is high: 0 biases the macro from
       the iref pin, 1 from antsix_iref with the iref pin shunted to vss
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C

Every row was measured with the bench's reference generator in place of the chip's bias generator.
It makes 0.1 V·(T/300.15 K) across a res_high_po resistor 2.85 um wide and 81.6 um long (28.6
squares and two heads, about 9.4 kOhm at tt and 27 C), copies that current into the pin, and has
1 MOhm and 0.5 pF of output impedance, which leaves 10.0 uA in the pin at tt and 27 C. The chip's
generator must follow the same law with the same kind of resistor, because the filter holds gm·R
of every stage and not gm alone. A constant 10 uA holds the cutoff within the trim window and leaves
24.9 dB at 500 MHz at 85 C, 0.9 dB over the 24 dB row (``make crossings``, doc/crossings.rst).

Trim interface
--------------

A higher code adds capacitance and lowers the cutoff. Every section's f0 moves by nearly the same
ratio, and Q370 falls toward code 0 and rises toward code 15 (doc/biquad.rst). At 27 C and 1.8 V
one step moves the cutoff by 4.2% at code 0 and 3.6% at code 15, and codes 0 to 15 span 309 to 181
MHz at tt, 273 to 153 MHz at ss with resistors and MIM high, and 355 to 217 MHz at ff with
resistors and MIM low (``make production-trim`` on commit fb5a505, `cutoff_code.png`_ for the CI
corners). In production the
tester measures the gain at 25 and 250 MHz at every code and ``trim/antsix_trim.tcl`` picks the code whose 250 MHz gain, relative to 25 MHz, is nearest -3 dB.
The code is written to antsix_trim_reg, which takes ``data`` on the rising edge of ``clk`` while
``load`` is high and returns to code 6 when ``rst_n`` is low.

.. list-table::
   :header-rows: 1

   * - Port of antsix_trim_reg
     - Direction
     - Description
   * - clk
     - in
     - configuration clock, at most 50 MHz
   * - rst_n
     - in
     - reset to code 6, active low, asserted at once and released through a two-flop
       synchroniser at any phase of clk
   * - load
     - in
     - takes data on the next rising edge of clk
   * - data[3:0]
     - in
     - new code
   * - trim[3:0]
     - out
     - code to the six banks

.. list-table:: Interface timing at the ports (flow bench, slow and fast corners, 5% derate)
   :header-rows: 1

   * - Parameter
     - Min
     - Unit
   * - clk period
     - 20
     - ns
   * - data setup to clk
     - 3.4
     - ns
   * - load setup to clk
     - 2.6
     - ns
   * - data and load hold after clk
     - 0
     - ns

rst_n is not timed against clk. The code register leaves reset on the second rising edge of clk
after rst_n rises, or on the third when the release falls too close before an edge for the
synchroniser's first stage to take it, and a load is taken from the edge after that.

The startup bench runs this register in Icarus under ngspice's d_cosim. Its outputs drive the
trim pins through kit inverters powered from the ramping supply and 1 kOhm of pad resistance, and
the banks read code 6 after the ramp and the reset at every corner.

Performance
-----------

Every figure below comes from one ``signoff run`` of ``signoff/antsix.toml`` and
``signoff/antsix_section_370.toml``, the clean CI run of commit b3d7f65 in a fresh clone, except
where a line names another run. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C,
resistors and MIM high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIM low). Rows after trim run
their own trim search at the corner, and the rows of the one-time trim also trim once at 27 C and
1.8 V. The margin is taken at the worst corner. The source column says where a figure comes from:

- T: the transistors in ngspice, section_370 extracted from its layout by Magic with its parallel
  fingers merged, and every other cell from its schematic with estimated wire and well loads
- E: section_370 alone, extracted against its schematic (its own configuration)
- M: the real-number model in Verilator, fitted at the corner by the model bench
- L: the trim register's testbenches in Icarus
- F: the register's stock OpenROAD flow on sky130hd, timed at its slow and fast corners with a 5%
  derate

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 16 13 10

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Margin (worst)
     - Source
   * - -3 dB cutoff after trim (MHz)
     - 254.9
     - 248.7
     - 246.5
     - 240 to 260
     - 5.1 MHz
     - T
   * - Cutoff at the code trimmed once at 27 C and 1.8 V, ff at 85 C, 1.62, 1.8 and 1.98 V (MHz)
     - 
     - 
     - 242.2, 245.5, 246.5
     - 240 to 260 (project)
     - 2.2 MHz
     - T
   * - Code picked by the trim
     - 5
     - 2
     - 10
     - 
     - 
     - T
   * - Passband ripple, 1 to 150 MHz (dB)
     - 0.37
     - 0.84
     - 0.46
     - at most 1
     - 0.16 dB
     - T
   * - Attenuation at 500 MHz (dB)
     - 29.7
     - 31.8
     - 29.3
     - at least 24 (27 stretch)
     - 5.3 dB (2.3 dB)
     - T
   * - Seeds of 30 that trim into the window
     - 
     - 30 (1.0)
     - 30 (1.0)
     - at least 0.966 (fast_hot: project)
     - one seed
     - T, 30 seeds
   * - Attenuation at 500 MHz, worst of 30 seeds (dB)
     - 
     - 28.8
     - 
     - at least 24 (project)
     - 4.8 dB
     - T, 30 seeds
   * - Attenuation at twice the cutoff, worse of codes 0 and 1, ss with resistors and MIM high over
       1.62 to 1.98 V and -40 to 85 C (dB)
     - 
     - 28.4
     - 
     - at least 24 (project)
     - 4.4 dB
     - T
   * - THD, 400 mVpp differential 40 MHz tone at the input (dBc)
     - -43.5
     - -37.2
     - -46.3
     - at most -36 (-40 stretch)
     - 1.2 dB with a trim at the corner (stretch missed by 2.8 dB); missed after the one-time trim
       at 27 C and 1.8 V with the TIA at 0.85 V: -35.92 dBc at slow_cold, seed 116 of 130
       (``make thd-seeds``), open
     - T
   * - THD, worst of 30 seeds trimmed at the corner at 0.90 V, TIA common mode at 0.85, 0.90 and
       0.95 V (dBc)
     - 
     - -36.2
     - 
     - at most -36
     - 0.2 dB (at 0.85 V)
     - T, 30 seeds
   * - THD, worst of the same 30 seeds at the code trimmed once at 27 C and 1.8 V (dBc)
     - 
     - -36.2
     - 
     - at most -36
     - 0.2 dB over these 30 seeds (at 0.85 V); missed over 130 (row above)
     - T, 30 seeds
   * - THD, worst of codes 0, 1 and 2 without a trim, TIA common mode at 0.85 V (dBc)
     - 
     - -36.8
     - 
     - at most -36 (project)
     - 0.8 dB (code 2)
     - T
   * - Output noise, 1 to 250 MHz (mVrms)
     - 0.62
     - 0.52
     - 0.67
     - at most 0.8
     - 0.13 mVrms
     - T, .noise
   * - Output noise, ss with resistors and MIM high at 1.62 and 1.98 V and 27 and 85 C (mVrms)
     - 
     - 0.780
     - 
     - at most 0.8 (project)
     - 0.020 mVrms (85 C, 1.62 V)
     - T, .noise
   * - Supply current at 1.8 V (mA)
     - 3.06
     - 
     - 
     - at most 4
     - 0.94 mA
     - T
   * - Passband gain at 20 MHz (dB)
     - +0.10
     - -0.38
     - +0.42
     - ±1 at tt, ±2
     - 0.90 dB at tt, 1.58 dB
     - T
   * - Untrimmed offset, sigma of 30 seeds (mV)
     - 5.8
     - 
     - 
     - reported
     - 
     - T, 30 seeds
   * - Ring-down 10 ns after a held step, worst of codes 0, 15 and the trimmed one (dB)
     - 46.2
     - 42.9
     - 53.2
     - at least 40
     - 2.9 dB (code 15)
     - T
   * - Ring-down, worst of 30 seeds (dB)
     - 
     - 41.8
     - 
     - at least 40
     - 1.8 dB
     - T, 30 seeds
   * - Differential output after the supply ramp (mV)
     - 0.00
     - 0.00
     - 0.00
     - at most 20
     - 20 mV
     - T
   * - The same, worst of 30 seeds (mV)
     - 
     - 14.8
     - 
     - at most 20
     - 5.2 mV
     - T, 30 seeds
   * - Model cutoff against the transistors, worst of codes 0, 3, 6, 10 and 15 (%)
     - 0.38
     - 0.61
     - 0.79
     - at most 3
     - 2.2 %
     - M and T
   * - Dynamic range, peak SNDR (dB)
     - 41.1
     - 39.1
     - 41.8
     - reported (stretch)
     - 
     - M, noise from .noise to 500 MHz
   * - Failed checks of the logic bench
     - 0
     - 
     - 
     - 0
     - 
     - L
   * - Unknown outputs after reset
     - 0
     - 
     - 
     - 0
     - 
     - L
   * - Flow routing and DRC violations
     - 0
     - 
     - 
     - 0
     - 
     - F
   * - Flow setup slack, slow corner (ns)
     - 12.62
     - 
     - 
     - at least 0
     - 12.62 ns
     - F
   * - Flow hold slack, fast corner (ns)
     - 0.100
     - 
     - 
     - at least 0
     - 0.100 ns
     - F
   * - Cutoff drift at the 27 C code (%)
     - 0.0
     - -0.45
     - -2.81
     - ±2.5 (project)
     - missed by 0.31 %
     - T
   * - Code read by the banks after power-up
     - 6
     - 6
     - 6
     - 6 (project)
     - 
     - T and L
   * - Bank capacitance after power-up (LSB)
     - -0.32
     - -0.28
     - -0.40
     - ±0.5 (project)
     - 0.10 LSB
     - T
   * - Least VDS - VDSAT over the full-scale tone (mV)
     - 156
     - 62
     - 137
     - at least 50 (project)
     - 12 mV
     - T
   * - Q370 extracted against schematic, code 6 (%)
     - +3.2
     - +3.7
     - +1.7
     - ±5 (project)
     - 1.3 %
     - E
   * - Output common mode (V)
     - 0.86
     - 0.72
     - 1.02
     - reported
     - 
     - T

A part on the tester is trimmed once, at 27 C and 1.8 V, and keeps that code at every other
temperature and supply. At fast_hot the cutoff at the code trimmed at 27 C moves by -2.81%, which
misses the project's ``trim_drift`` row, because the PTAT reference holds gm·R but not R·C and the
cutoff follows the resistors' temperature coefficient; it stands in ``signoff/pending``. After the
production trim the cutoff stays between 242.2 and 256.4 MHz over -40 to 85 C and 1.62 to 1.98 V
at every process (``make production-trim`` on commit fb5a505, `trim_drift.png`_), the lowest at ff,
85 C and 1.62 V, which the ``cutoff_one_time_trim`` row holds in CI.

The THD rows take a 400 mVpp differential tone at the input, from the TIA's 200 Ohm source. The
output carries that tone times the gain at 40 MHz, which is under 0 dB at slow_cold, so an ADC
driven to 400 mVpp at the output takes a larger input there than these rows cover. At the slow
process THD worsens by about 0.4 dB with each code step up: codes 0, 1 and 2 at 0.85 V read -37.7,
-37.3 and -36.8 dBc. A part trimmed once at 27 C and 1.8 V may hold at -40 C and 1.62 V a code one
above the one that a trim there would pick: five of the 30 seeds of CI do, none under -36 dBc
(``thd_one_time_trim`` row), and 21 of 130 seeds at slow_cold (``make thd-seeds`` on commit
89dcd90, section_370 extracted), of which seed 116, trimmed once to code 1 where the corner's trim
picks code 0, reads -35.92 dBc with the TIA's common mode at 0.85 V (-36.23 at 0.90 V, -36.39 at
0.95 V). The THD row is missed there and stands in ``signoff/pending``.

The noise rows integrate .noise from 1 to exactly 250 MHz, in 1 MHz steps. The slow process is
noisiest when hot: 0.780 mVrms at 85 C and 1.62 V, where the part trims to code 1 (257 MHz).

The tails' and sinks' currents per width against the bias diode's are printed by the function bench
and miss the aim of 3% (0.86 to 1.02 and 1.02 to 1.11 over the corners). That aim is listed in
``signoff/pending`` too.

Power-down and internal reference
---------------------------------

pd high turns every stage off and leaves the outputs high impedance, so that channels can share
one ADC. With ref_int high the macro runs from its own reference, antsix_iref, and the iref pin is
shunted to vss. The boost that recharges the bias line after pd ends when a copy of the line's
current reaches nine tenths of a copy of the diode's, and with ref_int high it waits until
antsix_iref has settled. The rows below are the project's own, from the powerdown and reference
benches (T, with the generator of the bench still connected to the shunted pin when ref_int is
high).

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 16 13

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Margin (worst)
   * - Supply current with pd high, worse of both reference modes (uA)
     - 0.002
     - 0.0001
     - 0.38
     - at most 10
     - 9.6 uA
   * - Current into an output held at 0 V or vdd, pd high (uA)
     - 0.007
     - 0.005
     - 0.010
     - at most 1
     - 0.99 uA
   * - Wake-up from pd, bias from the iref pin (us)
     - 0.30
     - 0.28
     - 0.31
     - at most 1
     - 0.69 us
   * - Wake-up from pd, bias from antsix_iref (us)
     - 0.58
     - 0.64
     - 0.54
     - at most 1
     - 0.36 us
   * - Output common mode 1 us after each wake of the mode changes, from settled (mV)
     - 0.22
     - 0.44
     - 0.11
     - at most 5
     - 4.5 mV
   * - Largest tail current over settled in the mode changes
     - 1.12
     - 1.07
     - 1.14
     - at most 1.2
     - 0.06
   * - antsix_iref 10 us after the supply reaches 1.62 V, from settled, ramps of 1 and 100 us (%)
     - 0.04
     - 0.0001
     - 0.02
     - at most 2
     - 1.96 %
   * - The same, worst of 30 seeds (%)
     - 
     - 0.0009
     - 
     - at most 2
     - 2.0 %

The wake-up time runs from pd falling (a 1 ns edge through 1 kOhm) until every one-period window
of the output holds the full-scale 40 MHz tone within 1% of its settled amplitude and its common
mode within 5 mV, both settled values taken over the last 100 ns of a 2.5 us run (`wake.png`_).
The mode changes are pd rising while running from the pin, ref_int rising 0.3 us later, pd falling
0.3 us after that, 2.5 us of running from antsix_iref, and the same back to the pin.

antsix_iref follows the law of the bench's generator, I = UT·ln(K)/RB up to a factor that the
kit's model sets, with RB of the filter's own resistor unit, so I·RC of every stage is PTAT and
does not follow the resistor's process. Its current over the corners and its spread over 30 seeds:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - antsix_iref into the bias diode (uA)
     - 9.99
     - 7.25
     - 13.39
   * - sigma/mean over 30 seeds
     - 
     - 3.4%
     - 

With ref_int high, the specification's rows for the response after trim, THD, noise and supply
current hold at every corner for a part trimmed at its own temperature and supply, which is what
the trim search of these rows does:

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 16 13

   * - Figure (ref_int high)
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Margin (worst)
   * - -3 dB cutoff after trim (MHz), code
     - 255.1, 5
     - 249.6, 3
     - 251.3, 9
     - 240 to 260
     - 4.9 MHz
   * - Passband ripple, 1 to 150 MHz (dB)
     - 0.37
     - 0.89
     - 0.40
     - at most 1
     - 0.11 dB
   * - Attenuation at 500 MHz (dB)
     - 29.7
     - 33.4
     - 27.7
     - at least 24
     - 3.7 dB
   * - THD, 400 mVpp differential 40 MHz tone at the input (dBc)
     - -43.6
     - -37.7
     - -46.2
     - at most -36
     - 1.7 dB
   * - Output noise, 1 to 250 MHz (mVrms)
     - 0.62
     - 0.56
     - 0.66
     - at most 0.8
     - 0.14 mVrms
   * - Supply current at 1.8 V (mA)
     - 3.10
     - 
     - 
     - at most 4
     - 0.90 mA

These rows are the project's own, with the specification's limits. After one trim at 27 C and
1.8 V with ref_int high the cutoff leaves the window at -40 C and at ff, 85 C, so ref_int high is
not for a part that is trimmed once in production. ``make production-trim`` runs with the pin as
reference and does not measure this case. At slow_cold the trim picks code 3 instead of 2, and the
least VDS - VDSAT over the full-scale tone is 44.8 mV, under the 50 mV that the headroom row holds
with the pin (thd bench, not a row). The supply current with ref_int high counts the reference
(about 0.04 mA) and the bench's generator, which still delivers its 10 uA into the shunted pin.


Other figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Supply current at 1.8 V, tt
     - 3.06 mA (5.50 mW)
     - T, startup bench
   * - Untrimmed output offset
     - 5.8 mV sigma over 30 seeds at tt
     - T, function bench
   * - Output common mode
     - 0.72 V (slow_cold) to 1.02 V (fast_hot), 0.86 V at tt
     - T, function bench
   * - Area of section_370, drawn
     - 17845 um² (see the layout below)
     - layout, ``make layout``
   * - Area of the trim register's core
     - 2903 um², 33 cells and 6 flip-flops
     - F
   * - Figure of merit P/(N·fc·DR), full scale over noise
     - 0.068 fJ at tt (DR 47.2 dB)
     - T
   * - Figure of merit P/(N·fc·DR), model's peak SNDR
     - 0.28 fJ at tt (DR 41.1 dB)
     - T and M

Both figures of merit take P = 5.50 mW, N = 6 and fc = 254.9 MHz at tt. The first takes DR as the
filter literature does: the power of the full-scale tone (400 mVpp differential at the input, 141
mVrms, with +0.10 dB of passband gain and THD of -43.5 dBc at tt) over the integrated output noise
from 1 to 250 MHz (0.62 mVrms, .noise). The second takes DR as the power ratio of the model's peak
SNDR over input level at tt (41.1 dB, 12900), which counts the distortion and all of the model's
output noise, folded by the 1 GS/s sampling into the ADC's band from 0 to 500 MHz. Each section's
noise is white at its input, with the density that gives its own .noise from 1 to 500 MHz, so that
DR is an estimate too. At code 6 the records hold 0.905 mVrms of noise against 0.875 mVrms from the
chain's .noise from 1 to 500 MHz at tt (0.708 against 0.696 at slow_cold, 1.014 against 0.951 at
fast_hot, model bench). Only section_370 is drawn, so no area is given for the whole macro. The
supply current and figures of merit are those of the macro biased from the iref pin.


Plots
-----

All plots are drawn by ``make plots`` (``doc/plots/antsix_plots.tcl``) from the benches' own
output files. ``doc/plots/sources.txt`` names the run folder and the source of every curve.

.. _magnitude.png:

.. figure:: plots/magnitude.png

   Magnitude after trim at the three corners, relative to DC, with the -3 dB window and the
   attenuation limit at 500 MHz (trim bench, transistors with section_370 extracted).

.. figure:: plots/passband.png

   Passband and cutoff after trim, with each corner's 1 dB ripple band below its own peak.

.. _cutoff_code.png:

.. figure:: plots/cutoff_code.png

   -3 dB point against code at the three corners, from the trim search, with the code each
   corner trims to circled.

.. figure:: plots/thd_levels.png

   THD of the 40 MHz tone against input level at the trimmed code, on the transistors
   (``make thd-levels``).

.. figure:: plots/model_sndr.png

   SNDR of the real-number model against input level at code 6, from records of 65536 samples at
   1 GS/s. The model's noise is fitted from each section's .noise from 1 to 500 MHz.

.. figure:: plots/noise_density.png

   Output noise density at the trimmed code (noise bench, .noise, source resistors noiseless).

.. figure:: plots/step.png

   Differential output for a held 50 mV input step at the trimmed code (stability bench). This is
   what a LiDAR return pulse sees.

.. figure:: plots/group_delay.png

   Group delay at the trimmed code, from the trim bench's response.

.. _trim_drift.png:

.. figure:: plots/trim_drift.png

   Cutoff after a one-time trim at 27 C and 1.8 V, against temperature and supply, for each
   process (``make production-trim``).

.. _wake.png:

.. figure:: plots/wake.png

   Wake-up from pd with the full-scale 40 MHz tone at the input: the differential output at tt in
   both reference modes, and the output common mode over one period of the tone at the three
   corners (powerdown bench). The legend gives each wake-up time.

.. figure:: antsix_section_370.png

   Layout of section_370, drawn in Magic by ``layout/antsix_section_370.tcl``.
