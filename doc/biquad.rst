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

The leaf takes one scale k, which multiplies the width of every transistor and resistor. Sections
262 and 370 run at k = 1.5 and section 195 at k = 1, so the two later sections carry 1.5 times the
current at two thirds of the impedance, with 1.5 times the capacitance, and their noise is lower by
the same factor in power while f0, Q and the distortion stay. The values below are at k = 1. All
resistors are res_high_po units 2.85k um wide and 2.55 um long (406 Ohm at tt and k = 1), so RC, RD
and RS track. The tails are 25.9 times the bias diode by width (17 um), which carries the 10 uA of
the reference. They sit at a lower VDS than the diode, so each k = 1 tail carries 0.24 mA at tt and
0.16 mA at slow_cold, the current the headroom was closed with.

.. list-table::
   :header-rows: 1

   * - Element
     - Value at k = 1
     - Why
   * - RC
     - 3 units, 1.22 kOhm
     - I·RC of 0.29 V at tt, which sets the swing against distortion
   * - RD
     - 1 unit
     - I·RD of about 0.10 V, small for M1's VDS at fast_hot, r near 0.5
   * - RS
     - 4½ units between the sources (two units in parallel make the half)
     - GM·RC of 1.07, so the chain's passband gain is close to 0 dB
   * - M1
     - nfet_01v8_lvt 160/0.15 um
     - 1.5 uA/um; a wider M1 lowers VGS but raised the chain's distortion (design notes)
   * - M2
     - nfet_01v8_lvt 100/0.15 um
     - 2.4 uA/um, 1/gm2 of about 200 Ohm at tt
   * - tails
     - nfet_01v8 440/0.5 um, 22 fingers of 20 um
     - 0.55 uA/um, VDSAT of 62 mV at tt for the tail's headroom at slow_cold; fingers near the bias
       diode's width, so the mirror holds its ratio

Each bank (``antsix_capbank``) has a fixed cap_mim_m3_1 and 15 unit capacitors in binary groups,
each group switched to vss by an nfet. A node's whole capacitance is its bank, the off units in
series with their switches, and the devices, resistors, wiring and well junctions on the node. At the
lowest codes the parasitics are a large part of it, and each node has its own share. In the
first-order analysis a section's f0 follows the capacitance of its nodes, and its Q stays where it
is while CA and CB carry the same ratio of fixed to switched capacitance, parasitics included, so
that a = CB/CA does not move with the code.

The sizes hold the ratio of CA to CB at code 6 of the earlier fits, which were made on the whole
chain at tt and code 6 against the landed design's response with the Q of the 262.5 and 370 MHz
poles taken 10% lower, with 3% more capacitance on every node, and set how each section moves with
the code. Section 195 carries the largest share of switched capacitance, which widens the trim
range, and section_370's f0 moves no faster than section 262's, so its pole stays under twice the
chain's cutoff at codes 0 and 1. Section_370's CA carries a larger share of switched capacitance
than its CB, so a rises toward code 0 and Q370 falls there. That lowers the peaking near 250 MHz at
the codes the slow process trims to, and raises Q370 toward code 15. Read in place with the
``blocks`` bench, f0 rises from code 6 to code 0 by 1.43, 1.39 and 1.39 in sections 195, 262 and
370 at tt, and by 1.46, 1.42 and 1.42 at slow_cold. The sizes were
chosen by running the whole chain (noise, THD, stop band, trims and crossings) over the three
sections' shares, section_370's split between CA and CB and the overall scale (design notes, "Noise,
THD and the one-time trim after the bank resize"). The followers and the output buffer do not scale
with the code, so the chain's cutoff moves by less than the sections' f0. At 27 C and 1.8 V it steps
by 4.2% at code 0 and 3.6% at code 15 at tt (``make production-trim`` on commit fb5a505). The drawn
section_370 uses the same sizes, because antsix_loads holds its wiring.

.. list-table:: Bank sizes (square MIM sides in um)
   :header-rows: 1

   * - Section
     - CA fixed
     - CA unit
     - CB fixed
     - CB unit
   * - 195 (k = 1)
     - 10.85
     - 4.43
     - 17.90
     - 5.89
   * - 262 (k = 1.5)
     - 10.56
     - 5.02
     - 11.14
     - 4.77
   * - 370 (k = 1.5, drawn)
     - 9.15
     - 4.83
     - 9.93
     - 2.82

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
     - 0.59, 0.57, 0.57
     - 0.61, 0.60, 0.60
     - 0.57, 0.56, 0.55
   * - 262
     - 1.16, 1.17, 1.15
     - 1.25, 1.24, 1.21
     - 1.08, 1.09, 1.09
   * - 370
     - 1.88, 2.30, 3.19
     - 2.06, 2.55, 3.58
     - 1.65, 1.98, 2.63

Q370 at code 6 spreads by +11% and -14% around tt, because about half of its damping term is
parasitic and follows the process. The ±6% window of the plan is out of reach by construction, so
the Q budget is judged by the rows after trim (cutoff, ripple and attenuation at every corner, and
trim_yield and attenuation_seeds over 30 seeds at slow_cold) and by the attenuation at twice the
cutoff at codes 0 and 1 over the slow process's supply and temperature (stopband_low_codes). Over
the codes Q195 and Q262 move by at most 3%. Q370 is 17 to 19% lower at code 0 than at code 6 and 33
to 40% higher at code 15, as its banks are split. The ring-down row takes code 15 at every corner,
where the higher Q370 leaves the least margin (42.9 dB at slow_cold in the CI run of commit
fb5a505). This bench's reading is biased by the phase of the input network, so the values are not
the Q of the pole set.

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
