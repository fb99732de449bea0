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

                 iref (10 uA at 27 C, PTAT)
                   |
             antsix_bias: tails and follower sinks of every stage
                   |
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
     - differential input from the TIA, common mode 0.90 V (0.85 to 0.95 V)
   * - outp, outn
     - out
     - to the ADC, 400 mVpp differential full scale, 0.5 pF load on each side
   * - iref
     - in
     - reference current, 10 uA at 27 C, PTAT, into a diode-connected nfet
   * - trim0 to trim3
     - in
     - cutoff code from antsix_trim_reg, 1.8 V CMOS, static in operation
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C

Trim interface
--------------

A higher code adds capacitance and lowers the cutoff. At tt one step moves the cutoff by 1.7% to
2.0%, and codes 0 to 15 span 322 to 250 MHz at fast_hot and 259 to 180 MHz at slow_cold
(`cutoff_code.png`_). In production the tester measures the gain at 25 and 250 MHz at every code and
``trim/antsix_trim.tcl`` picks the code whose 250 MHz gain, relative to 25 MHz, is nearest -3 dB.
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
     - asynchronous reset to code 6, active low, released in step with clk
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
   * - rst_n release before clk (recovery)
     - 2.2
     - ns
   * - rst_n release after clk (removal)
     - 0
     - ns

The startup bench runs this register in Icarus under ngspice's d_cosim. Its outputs drive the
trim pins through kit inverters powered from the ramping supply and 1 kOhm of pad resistance, and
the banks read code 6 after the ramp and the reset at every corner.

Performance
-----------

Every figure below comes from one ``signoff run`` of ``signoff/antsix.toml`` and
``signoff/antsix_section_370.toml`` (``make signoff``) on commit bdc106f, and the clean CI run of
commit 8486118 gave the same figures. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V,
-40 C, resistors and MIM high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIM low). Rows after
trim run their own trim search at the corner. The margin is taken at the worst corner. The source
column says where a figure comes from:

- T: the transistors in ngspice, section_370 extracted from its layout by Magic and every other
  cell from its schematic with estimated wire and well loads
- E: section_370 alone, extracted against its schematic (its own configuration)
- M: the real-number model in Icarus, fitted at the corner by the model bench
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
     - 253.2
     - 253.0
     - 249.8
     - 240 to 260
     - 6.8 MHz
     - T
   * - Code picked by the trim
     - 7
     - 1
     - 15
     - 
     - 
     - T
   * - Passband ripple, 1 to 150 MHz (dB)
     - 0.58
     - 0.72
     - 0.37
     - at most 1
     - 0.28 dB
     - T
   * - Attenuation at 500 MHz (dB)
     - 33.4
     - 28.7
     - 35.9
     - at least 24 (27 stretch)
     - 4.7 dB (1.7 dB)
     - T
   * - Seeds of 30 that trim into the window
     - 
     - 29 (0.967)
     - 
     - at least 0.966
     - one seed
     - T, 30 seeds
   * - THD, 400 mVpp differential at 40 MHz (dBc)
     - -43.4
     - -38.2
     - -45.7
     - at most -36 (-40 stretch)
     - 2.2 dB (stretch missed by 1.8 dB)
     - T
   * - THD, worst of 30 seeds (dBc)
     - 
     - -37.0
     - 
     - at most -36
     - 1.0 dB
     - T, 30 seeds
   * - Output noise, 1 to 250 MHz (mVrms)
     - 0.71
     - 0.56
     - 0.79
     - at most 0.8
     - 0.007 mVrms
     - T, .noise
   * - Supply current at 1.8 V (mA)
     - 2.47
     - 
     - 
     - at most 4
     - 1.53 mA
     - T
   * - Passband gain at 20 MHz (dB)
     - +0.10
     - -0.36
     - +0.35
     - ±1 at tt, ±2
     - 0.90 dB at tt, 1.64 dB
     - T
   * - Untrimmed offset, sigma of 30 seeds (mV)
     - 7.6
     - 
     - 
     - reported
     - 
     - T, 30 seeds
   * - Ring-down 10 ns after a held step (dB)
     - 53.3
     - 42.0
     - 59.9
     - at least 40
     - 2.0 dB
     - T
   * - Ring-down, worst of 30 seeds (dB)
     - 
     - 40.5
     - 
     - at least 40
     - 0.5 dB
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
     - 13.2
     - 
     - at most 20
     - 6.8 mV
     - T, 30 seeds
   * - Model cutoff against the transistors (%)
     - 0.30
     - 0.36
     - 0.64
     - at most 3
     - 2.4 %
     - M and T
   * - Dynamic range, peak SNDR (dB)
     - 40.5
     - 38.8
     - 41.1
     - reported (stretch)
     - 
     - M, noise from .noise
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
     - 12.66
     - 
     - 
     - at least 0
     - 12.66 ns
     - F
   * - Flow hold slack, fast corner (ns)
     - 0.099
     - 
     - 
     - at least 0
     - 0.099 ns
     - F
   * - Cutoff drift at the 27 C code (%)
     - 0.0
     - +0.23
     - -2.61
     - ±2.5 (project)
     - missed by 0.11 %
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
     - -0.41
     - ±0.5 (project)
     - 0.09 LSB
     - T
   * - Least VDS - VDSAT over the full-scale tone (mV)
     - 156
     - 59
     - 137
     - at least 50 (project)
     - 9 mV
     - T
   * - Q370 extracted against schematic, code 6 (%)
     - +4.8
     - +3.2
     - +5.9
     - ±5 (project)
     - missed by 0.9 %
     - E
   * - Output common mode (V)
     - 0.87
     - 0.72
     - 1.01
     - reported
     - 
     - T

Two project rows are missed and stand in ``signoff/pending``. At fast_hot the cutoff at the code
trimmed at 27 C moves by -2.61%, because the PTAT reference holds gm·R but not R·C and the cutoff
follows the resistors' temperature coefficient. A part trimmed once at 27 C and 1.8 V still stays
between 245.5 and 259.8 MHz over -40 to 85 C and 1.62 to 1.98 V at every process
(``make production-trim``, `trim_drift.png`_). Q of the drawn
section_370 sits 5.9% above its schematic at fast_hot, against ±5%, because the drawn wiring couples
e to x and vc to the tail node. The rows after trim hold with it.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Supply current at 1.8 V, tt
     - 2.47 mA (4.44 mW)
     - T, startup bench
   * - Untrimmed output offset
     - 7.6 mV sigma over 30 seeds at tt
     - T, function bench
   * - Output common mode
     - 0.72 V (slow_cold) to 1.01 V (fast_hot), 0.87 V at tt
     - T, function bench
   * - Area of section_370, drawn
     - 13075 um² (see the layout below)
     - layout, ``make layout``
   * - Area of the trim register's core
     - 2903 um², 30 cells and 4 flip-flops
     - F
   * - Figure of merit P/(N·fc·DR)
     - 0.26 pJ at tt
     - T and M

The figure of merit takes P = 4.44 mW, N = 6, fc = 253.2 MHz and DR as the power ratio of the
model's peak SNDR at tt (40.5 dB, 11200). The model's noise is an estimate from .noise, white at
each section input, so DR is an estimate too. Only section_370 is drawn, so no area is given for
the whole macro.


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
   1 GS/s. The model's noise is an estimate from .noise.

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

.. figure:: antsix_section_370.png

   Layout of section_370, drawn in Magic by ``layout/antsix_section_370.tcl``.
