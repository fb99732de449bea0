Design notes
============

Each note is a failure met while the first cut was built, with its cause and what was done. Figures
are from the schematic.

Well junction stops the transient
---------------------------------

With the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` on node e, every transient stopped
within the first picosecond with "Timestep too small", while .op and .ac ran. The model's series
resistance is written as 900e-12 and is divided by the area in um², which leaves about 1e-11 Ohm and
an internal node that no integration method can follow. Dropping only that parameter from a copy of
the model made the transient run again. The isolated wells therefore carry estimated capacitors,
computed from the kit's own junction parameters (``sw_pw_dnw_cj``, ``sw_dnw_sub_cj`` and the
sidewall terms) at the estimated well area and perimeter and at about 0.8 V of reverse bias. They
follow the process corner, but not the signal, which a junction would. The deep n-well to substrate
junction is treated the same way.

ngspice compatibility mode
--------------------------

The first bank sizes were fitted with ngspice in its default mode, while signoff runs it with
``ngbehavior=hsa``. In that mode the same netlist gave 3.5% less tail current and a different
response, and the trim then picked code 10 at tt. Every fit since runs under the same settings as
signoff.

Trim centred on the wrong code
------------------------------

Each section was first fitted alone on its -90 degree point. In the chain the excess phase of the
followers and the next stage moved the response, and tt trimmed to code 10, which left no codes for
fast_hot. The banks were then fitted on the whole chain at code 6 against the pole set scaled by
0.943, which puts the -3 dB point relative to 25 MHz at 250 MHz. Code 6 is now the trim at tt.

Trim range half of the plan
---------------------------

The banks were first sized for a ratio of 1.378 between f0 at codes 0 and 15, the square root of
the planned 1.9. Both capacitors of a section scale together, so f0 scales with the node
capacitance itself, and the bank covered only half the planned range. slow_cold then trimmed to
code 0, and 2 of 30 mismatch seeds there could not reach -3 dB (``trim_yield`` 0.933). With the
banks refitted to a ratio of 1.9, slow_cold, tt and fast_hot trim to codes 3, 6 and 10, and all 30
seeds trim into the window.

Mirror ratio lost when the tails were widened
---------------------------------------------

During the second distortion attempt the tails were widened from 100 to 200 um with the bias diode
left at 4 um, which doubled every section's current. I·RC went to 0.53 V and the inner stages ran
out of headroom (THD -30.5 dBc at tt). The tails went back to 100 um. Any change of a tail or sink
width must keep its ratio to the 4 um diode.

Distortion at slow_cold
-----------------------

The THD row misses at slow_cold. Three attempts are recorded, each with the whole chain trimmed at
every corner (thd bench).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - M1 120 um, followers 30 um, resistor unit 1.79 um long (I·RC 0.26 V)
     - -35.6 dBc
     - -25.8 dBc
     - -39.2 dBc
   * - 2
     - M1 240 um, followers 120 um, unit 2.15 um (I·RC 0.27 V), banks refitted
     - -36.9 dBc
     - -29.8 dBc
     - -40.2 dBc
   * - 3
     - RS from 4 to 4⅓ units, section gain 1.13 to 1.06
     - -39.7 dBc
     - -32.7 dBc
     - -42.9 dBc

Each section alone gives about -49 dBc at tt and -42 dBc at slow_cold (``blocks`` bench), and the
three add nearly in phase. At slow_cold the tail of section_262 keeps only 23 mV of VDS - VDSAT on
the negative peak of the tone. Its VDS is x - VGS(follower) - VGS(M1), while M1's own VDS is
VGS(follower) + VGS(M1) - VGS(M2) - I·RD, so the follower's level shift trades one against the
other, and at slow_cold the tail is the one that runs out. Closing this is work for the corners: a
smaller level shift, a wider M2 and a lower I·RD raise the node vc that both share.

Passband gain after the resistor change
---------------------------------------

Attempt 2 lengthened every resistor, which left the section gain GM·RC at 1.13 and the chain's
gain at 20 MHz at +1.6 dB, outside the ±1 dB of ``gain_typical``. RS went from four units to four
and a third (three units in parallel), which brought the section gain to 1.06 and the chain to
-0.07 dB at tt. The extra degeneration also lowered the distortion (attempt 3).
