The biquad
==========

Every section of antsix is the same positive-feedback active-inductor biquad (cell
``antsix_biquad``, drawn in ``xschem/antsix_biquad.sch``). The topology follows "Design of a
6th-order inductor-less 10 GHz low-pass filter in SiGe BiCMOS55", Section III and its Fig. 4 and
Fig. 5, with nfets in place of the bipolar pairs. The sections differ only in their two capacitor
banks.

Circuit
-------

A source-degenerated nfet pair M1 sinks its signal current from node vc. Each vc reaches node e,
the source of M2, through RD. The drain of M2 is node x, which is loaded by RC to vdd and by the CB
bank. The gate of each M2 is driven from the opposite x, which closes a positive-feedback loop
around RD and CA. The section's output is x. M2 sits in an isolated p-well with its body tied to e.

Analysis
--------

We take one half of the differential circuit. The opposite x is -vx, M2's current is
i = gm2·(-vx - ve), and the same current flows through RD into vc, where the pair's current GM·vin
and the current into CA leave. With CA the capacitance from vc to ground and CB the one at x (per
side, parasitics included)::

    x:   vx = -i·RC / (1 + s·RC·CB)
    e:   ve = -vx - i/gm2
    vc:  vc = ve - i·RD = -vx - i·(RD + 1/gm2)
    KCL: i  = GM·vin + s·CA·vc

Eliminating i, vc and ve gives::

    H(s) = -GM·RC / (1 + s·RC·CA·(a + r - 1) + s²·RC²·CA²·a·r)

    A0 = GM·RC             GM = gm1 / (1 + gm1·RS)
    w0 = 1 / (RC·CA·sqrt(a·r))       a = CB / CA
    Q  = sqrt(a·r) / (a + r - 1)     r = (RD + 1/gm2) / RC

The output ports of the cell are crossed (outp is the x of the n side), so a section is
non-inverting. The section is stable while a + r > 1. CB > CA is sufficient but not necessary, and
the 370 MHz section runs with a below 1.

If M2's body were at vss, its current would be gm2·(vg - ve) - gmb2·ve, and the damping term would
become a + r - gm2/(gm2 + gmb2). With gmb/gm near 0.155 that costs about a third of Q for the same a
and r, and Q would follow VSB over corners. This is why M2 and the followers have isolated p-wells.
The well then adds its junction to the deep n-well at e. A capacitance Ce at e lowers the damping
by roughly 0.87·Ce/CA for the 370 MHz section, so Ce is in every schematic and the banks were sized
with it in place.

Values
------

All resistors are res_high_po units of 2.85 by 2.55 um (406 Ohm at tt), so RC, RD and RS track.
The tail current is 27.5 times the bias diode's by area, 0.25 mA per side at tt, where the diode
carries 9.4 uA (the tails sit at a lower VDS than the diode, so the ratio reads about 26).

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Why
   * - RC
     - 3 units, 1.22 kOhm
     - I·RC of 0.30 V at tt, which sets the swing against distortion
   * - RD
     - 1 unit
     - I·RD of about 0.10 V, small for M1's VDS at fast_hot, r near 0.5
   * - RS
     - 4½ units between the sources (two units in parallel make the half)
     - GM·RC of 1.07, so the chain's passband gain is close to 0 dB
   * - M1
     - nfet_01v8_lvt 160/0.15 um
     - 1.6 uA/um; a wider M1 lowers VGS but raised the chain's distortion (design notes)
   * - M2
     - nfet_01v8_lvt 100/0.15 um
     - 2.5 uA/um, 1/gm2 of 195 Ohm at tt
   * - tails
     - nfet_01v8 440/0.5 um, 22 fingers of 20 um
     - 0.56 uA/um, VDSAT of 62 mV at tt for the tail's headroom at slow_cold; fingers as wide as the
       bias diode's, so the mirror holds its ratio

Each bank (``antsix_capbank``) has a fixed cap_mim_m3_1 and 15 unit capacitors in binary groups,
each group switched to vss by an nfet. The unit is about 6% of the whole node capacitance at code
0, so the node at code 15 is about 1.9 times the node at code 0. The six bank sizes were fitted on
the whole chain at tt and code 6, against the relative gain of the first cut's chain at 14
frequencies from 25 to 600 MHz, which trims to 250 MHz at code 6 (design notes). The fixed plates of
section_370 were then cut to make up for the wiring of the drawn section, so that the extracted
section has the schematic's f0 and Q at code 6.

.. list-table:: Bank sizes (square MIM sides in um)
   :header-rows: 1

   * - Section
     - CA fixed
     - CA unit
     - CB fixed
     - CB unit
   * - 195
     - 11.38
     - 4.02
     - 18.20
     - 4.92
   * - 262
     - 9.92
     - 3.61
     - 10.85
     - 3.24
   * - 370 (drawn)
     - 7.26
     - 3.71
     - 6.50
     - 2.79

Q over codes and corners
------------------------

The ``blocks`` bench reads f0 at the -90 degree point of each section's x, with its real load, and
Q as the gain there over the gain at 1 MHz. The table comes from one run of ``make blocks`` at each
corner (``CORNER=tt``, ``slow_cold``, ``fast_hot``), with section_370 extracted and the rest
schematic.

.. list-table:: Q at codes 0, 6 and 15
   :header-rows: 1

   * - Section
     - tt
     - slow_cold
     - fast_hot
   * - 195
     - 0.58, 0.60, 0.63
     - 0.60, 0.63, 0.65
     - 0.57, 0.59, 0.60
   * - 262
     - 0.99, 1.10, 1.18
     - 1.07, 1.18, 1.25
     - 0.92, 1.01, 1.09
   * - 370
     - 2.18, 2.11, 2.15
     - 2.51, 2.35, 2.32
     - 1.82, 1.81, 1.88

Q370 at code 6 spreads by +11% and -14% around tt, because about half of its damping term is
parasitic and follows the process. The ±6% window of the plan is out of reach by construction, so
the Q budget is judged by the rows after trim (cutoff, ripple, attenuation and trim_yield), which
hold at every corner and seed. The chain fit gave section_262 a unit share that differs between vc
and x, so its Q moves by 19% from code 0 to code 15, against 3% in the first cut. This reading of Q
is biased by the phase of the input network, so the values are not the Q of the pole set. M2's
output conductance was not reduced in this round.

Equations against simulation
----------------------------

The first-order equations were checked on the first cut (resistor unit 2.15 um, M1 240 um), at tt
and code 6, with RC = 1.16 kOhm, RD = 388 Ohm and
1/gm2 = 212 Ohm from the operating point, so r = 0.515. CA and CB are the MIM capacitance plus the
node's own parasitics, which were found by fitting the simulated section response with ideal
capacitors in place of the banks (0.26 pF at vc, 0.15 pF at x). The simulated values are from the
``blocks`` bench on the schematic at tt (``make blocks``), which reads f0 at the -90 degree point and
Q as the gain there over the gain at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Section
     - a
     - f0, equation
     - Q, equation
     - f0, blocks bench
     - Q, blocks bench
   * - 195
     - 1.70
     - 191 MHz
     - 0.77
     - 183 MHz
     - 0.68
   * - 262
     - 1.05
     - 255 MHz
     - 1.30
     - 240 MHz
     - 1.04
   * - 370
     - 0.67
     - 368 MHz
     - 3.16
     - 340 MHz
     - 1.77

The resonance agrees within 8%, but the equations overestimate Q, most at Q 1.7. The
fit of the simulated section needs about 0.18 more in the damping term a + r - 1 than the element
values give (with it, the equation gives Q of 0.67, 0.99 and 1.61). The first-order analysis leaves out M2's output conductance, M2's Cgd from x to e and the
follower's input, which damp the resonance, and the well junction at e, which lowers the damping. This is why
the banks were sized by simulation of the real netlist, with the equations as the starting point.
