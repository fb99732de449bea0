Crossings and production trim
=============================

CI judges every row at three corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors
and MIM high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIM low), and each row that trims runs
its own trim search at its corner. A part on the tester is trimmed once, at 27 C and 1.8 V, and
then lives at every other temperature and supply, and the two extreme corners hide the mixed cases
where the faults of the first cut came from. Two make targets cover this outside CI:
``make crossings`` and ``make production-trim``. Both print their tables in the form used below.
They run every block from its schematic (``signoff sim --schematic``), section_370 included, and
``CROSSINGS_NETLIST=extracted`` runs the drawn section from its extraction instead. The tables in
this document come from one run of each target on the schematic netlists.

Both targets read ``benches/crossings/antsix_crossings.toml``. It includes
``signoff/antsix.toml``, so the locked corners and rows come in unchanged through that include
(its lock check passes), and adds corners of its own. It sits outside ``signoff/`` because CI runs
``signoff run`` on every configuration there. Each crossing is one ``signoff sim`` with
``--samples 0`` that runs its benches side by side (``-j``), into its own folder under the target's
output folder (``build/crossings/runs`` and ``build/production/runs``). The table is written to
``table.rst`` next to it. A run that fails shows ``failed`` in its cells, and the target exits
non-zero after printing the table. The target also fails when a cell, a netlist, a layout, a bench
or a configuration changed while it ran, since the table would then mix two circuits.

Crossings
---------

``make crossings`` runs the shortest bench of each block at each crossing: ``trim`` (cutoff,
ripple and attenuation after a trim search at the crossing's own conditions), ``thd`` (THD of the
400 mVpp 40 MHz tone, and the least VDS - VDSAT over the tone with the device that has it), and
``blocks`` (f0 and Q of each section at codes 0, 6 and 15). Temperature and supply crossings of a
locked corner use ``--at``. Process against the opposite passives, the TIA common mode and the
constant reference need corners of their own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Moved
   * - tt at -40 C and at 85 C
     - tt
     - ``--at temp=-40``, ``--at temp=85``
   * - ss at 1.62 V and 85 C
     - slow_cold
     - ``--at temp=85``
   * - ff at 1.62 V, -40 C and 85 C
     - fast_hot
     - ``--at vdd=1.62 --at temp=-40``, ``--at vdd=1.62``
   * - ss with resistors and MIM low
     - ss_passives_low
     - 1.62 V, -40 C
   * - ff with resistors and MIM high
     - ff_passives_high
     - 1.98 V, 85 C
   * - TIA common mode 0.85 and 0.95 V
     - tt_tia_0v85, tt_tia_0v95, slow_cold_tia_0v85, slow_cold_tia_0v95
     - ``tia_cm``
   * - constant iref, 10 uA, at -40 and 85 C
     - tt_iref_constant
     - ``iref_ptat = 0``, ``--at temp=-40``, ``--at temp=85``

The command benches read two corner params that signoff passes as ``SIGNOFF_TIA_CM`` and
``SIGNOFF_IREF_PTAT``. ``tia_cm`` sets the common mode of the TIA source (0.90 V when unset), and
``iref_ptat = 0`` swaps the PTAT/R reference of ``antsix_iref_gen`` for a constant 10 uA (the PTAT
source keeps running, so its voltage still shows the temperature). Every command bench prints a
``conditions:`` line with the common mode and the reference it used, and the target checks that line
against the crossing, so a misspelt param can't pass as the default.

In the table, Code is the trim found at the crossing, Headroom is the least VDS - VDSAT over the
tone, and Q195, Q262 and Q370 are the sections' Q at code 6. A code marked rejected is the nearest
one where the trim procedure finds none within 0.48 dB of -3 dB, so a tester would reject the part,
and the bench measures that code anyway.

========================  =============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====
Crossing                  Code           THD dBc  Headroom mV  Least headroom          Cutoff MHz  Ripple dB  Atten. dB  Q195  Q262  Q370
========================  =============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====
tt, -40 C                 4              -39.8    147          xsection1.xbiquad.xtn   248.8       0.25       24.4       0.62  1.09  2.00
tt, 85 C                  2              -47.4    160          xsection1.xbiquad.xtn   252.3       0.23       21.3       0.60  1.08  2.01
ss, 1.62 V, 85 C          0 (rejected)   -47.8    46           xsection2.xbiquad.xtp   236.5       0.42       24.3       0.61  1.16  2.34
ff, 1.62 V, -40 C         12             -39.4    174          xsection1.xbiquad.xtn   250.9       0.25       28.1       0.61  1.02  1.75
ff, 1.62 V, 85 C          10             -46.5    102          xsection1.xbiquad.xm1n  248.6       0.32       26.6       0.59  1.00  1.73
ss, R and MIM low         15 (rejected)  -37.7    32           xsection2.xbiquad.xtp   282.7       1.33       31.0       0.65  1.19  2.55
ff, R and MIM high        0 (rejected)   -46.9    133          xsection2.xbiquad.xm1n  190.6       1.52       27.4       0.57  0.99  1.63
tt, TIA at 0.85 V         4              -44.4    114          xsection1.xbiquad.xtn   248.9       0.26       24.5       0.60  1.08  2.02
tt, TIA at 0.95 V         3              -44.7    197          xsection1.xbiquad.xtn   252.9       0.21       22.4       0.60  1.08  2.02
slow_cold, TIA at 0.85 V  0 (rejected)   -38.7    62           xsection2.xbiquad.xtp   240.2       0.40       23.2       0.63  1.16  2.28
slow_cold, TIA at 0.95 V  0 (rejected)   -39.3    56           xsection2.xbiquad.xtp   238.9       0.37       23.4       0.63  1.16  2.27
tt, constant iref, -40 C  9              -42.9    129          xsection1.xbiquad.xtn   253.3       0.49       31.2       0.59  1.10  2.11
tt, constant iref, 85 C   0 (rejected)   -45.6    176          xsection1.xbiquad.xtn   238.3       0.41       20.5       0.61  1.07  1.93
========================  =============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====

Production trim
---------------

``make production-trim`` runs the ``production`` bench (``benches/antsix_drift.tcl production``)
at each process with its CI passives: tt, ss with resistors and MIM high (slow_cold) and ff with
resistors and MIM low (fast_hot). The bench runs the trim search with the product procedure at 27 C
and 1.8 V, keeps that code, and then measures the -3 dB point relative to DC, as the ``trim`` bench
does, at every temperature (-40, 27 and 85 C) and supply (1.62, 1.8 and 1.98 V). It also measures
every code from 0 to 15 at 1.8 V and at each temperature, which is the datasheet's code-by-code
table. A code is marked rejected as in the crossing table.

The temperature and supply are moved inside the ngspice control block (``alterparam vdd`` and
``reset``, then ``option temp``, since a reset puts back the deck's ``.temp``). After each move an
operating point prints the voltage of the PTAT source, which reads ``temper``, and the supply, and
the bench checks both against the move. A search at fast_hot moved to 27 C and 1.8 V picks the same
code and reads the same cutoff as ``signoff sim ... trim --corner fast_hot --at temp=27 --at
vdd=1.8``.

==================  =======  ============  ======  ======  ======
Process             Temp. C  Code          1.62 V  1.80 V  1.98 V
==================  =======  ============  ======  ======  ======
tt                  -40      4             248.0   248.8   250.1
tt                  27       4             248.4   248.5   249.1
tt                  85       4             242.0   242.5   242.9
ss, R and MIM high  -40      0 (rejected)  239.4   237.2   238.0
ss, R and MIM high  27       0 (rejected)  241.1   237.9   237.8
ss, R and MIM high  85       0 (rejected)  236.5   233.0   232.7
ff, R and MIM low   -40      12            250.9   252.7   254.2
ff, R and MIM low   27       12            249.3   250.8   251.8
ff, R and MIM low   85       12            240.4   243.1   244.0
==================  =======  ============  ======  ======  ======

====  ========  =======  =======  ========  =======  =======  ========  =======  =======
Code  tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C
====  ========  =======  =======  ========  =======  =======  ========  =======  =======
0     268.4     268.5    262.5    237.2     237.9    233.0    307.2     305.9    297.8
1     263.4     263.4    257.4    232.0     232.5    227.6    302.4     300.9    292.7
2     258.5     258.3    252.3    226.9     227.3    222.4    297.5     295.9    287.7
3     253.6     253.3    247.4    221.9     222.2    217.4    292.7     291.0    282.8
4     248.8     248.5    242.5    217.0     217.3    212.6    288.0     286.2    277.9
5     244.1     243.7    237.8    212.3     212.5    207.9    283.3     281.4    273.2
6     239.5     239.1    233.3    207.7     207.9    203.4    278.6     276.7    268.6
7     235.0     234.6    228.8    203.3     203.5    199.0    274.1     272.2    264.0
8     230.7     230.2    224.5    199.1     199.2    194.8    269.6     267.7    259.6
9     226.4     226.0    220.3    195.0     195.1    190.8    265.2     263.3    255.3
10    222.3     221.9    216.3    191.0     191.2    186.9    261.0     259.0    251.1
11    218.3     217.8    212.3    187.1     187.4    183.2    256.8     254.9    247.0
12    214.3     214.0    208.5    183.4     183.7    179.6    252.7     250.8    243.1
13    210.5     210.2    204.8    179.8     180.1    176.2    248.7     246.8    239.2
14    206.9     206.5    201.2    176.3     176.7    172.8    244.8     243.0    235.4
15    203.3     203.0    197.8    172.9     173.3    169.5    241.0     239.2    231.7
====  ========  =======  =======  ========  =======  =======  ========  =======  =======

Rows in CI
----------

Two of the project's rows in ``signoff/antsix.toml`` come from the same ideas and run at the three
CI corners.

``trim_drift`` (bench ``drift``) trims at 27 C and 1.8 V at the corner's process and passives, and
prints the change of the -3 dB point (relative to DC) from there to the corner's own supply and
temperature, within ±2.5%. At tt it is 0 by construction.

``bank_powerup`` (bench ``powerup``, ``benches/antsix_powerup.tcl``) builds one ``antsix_capbank``
with the CB sizes that ``cells/antsix_section_370.spice`` gives its ``xbank_b``. Its trim pins are
driven from the supply through the 1 kOhm of the pad driver while vdd ramps from 0 in 1 us, and both
nodes sit at half the supply. One microsecond after the ramp each side moves by 10 mV in 10 ns, and
the current in the middle of that slope gives the capacitance, which is compared with the same code
in AC at the settled bias. The figure is the worst error over all 16 codes and both sides, in LSB
(one unit, from the AC capacitance of codes 0 and 15). The limit is ±0.5 LSB, because half an LSB
keeps every code nearer its own capacitance than its neighbours', and a unit that powers up off is a
whole LSB or more away. In ``tests/bench/powerup.test`` an ideal bank whose switch node floats with
its top plate powers up off and misses by 15 LSB at code 15, while the same bank with its switches
to vss reads its code to 0.01 LSB.

The real bank passes with less margin than one might expect (-0.32 LSB at tt, -0.28 at slow_cold
and -0.41 at fast_hot, each at code 0, where every unit is off). The node of a switch that is off
follows its top plate up during the ramp. At tt it still sits at 0.82 V one microsecond after the
ramp and at 0.77 V after a millisecond, because only the off switch's own leakage pulls it down,
while the operating point of an AC bench puts it at vss. The drain junction of that switch then
holds less charge, so after power-up the bank is smaller than AC says at the low codes. The trim on
the tester measures the part as it is, but the trim search of a bench, which runs in AC, counts
these junctions at their larger value.
