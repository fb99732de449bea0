Crossings and production trim
=============================

CI judges every row at three corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors
and MIM high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIM low), and each row that trims runs
its own trim search at its corner. A part on the tester is trimmed once, at 27 C and 1.8 V, and
then lives at every other temperature and supply, and the two extreme corners hide the mixed cases
where the faults of the first cut came from. Two make targets cover this outside CI:
``make crossings`` and ``make production-trim``. Both print their tables in the form used below.
They run section_370 from its extraction, as CI does, and every other block from its schematic.
``CROSSINGS_NETLIST=schematic`` runs section_370 from its schematic instead (``signoff sim
--schematic``), which trims about three codes lower, because the schematic leaves out most of the
drawn section's wiring. The tables in this document come from one run of each target with
section_370 extracted (``make crossings`` and ``make production-trim``).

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
tt, -40 C                 7              -38.8    147          xsection1.xbiquad.xtn   253.0       0.59       33.2       0.62  1.10  2.09
tt, 85 C                  6              -46.1    160          xsection1.xbiquad.xtn   252.7       0.53       32.7       0.60  1.09  2.10
ss, 1.62 V, 85 C          1              -46.0    46           xsection2.xbiquad.xtn   250.8       0.77       30.0       0.61  1.18  2.40
ff, 1.62 V, -40 C         15             -38.7    174          xsection1.xbiquad.xtn   255.3       0.50       35.0       0.61  1.03  1.85
ff, 1.62 V, 85 C          14             -45.4    98           xsection1.xbiquad.xm1n  250.2       0.35       35.3       0.59  1.01  1.83
ss, R and MIM low         15 (rejected)  -37.1    32           xsection2.xbiquad.xtn   297.8       1.79       33.2       0.65  1.21  2.66
ff, R and MIM high        0 (rejected)   -46.5    133          xsection2.xbiquad.xm1p  204.4       1.15       28.5       0.57  1.00  1.69
tt, TIA at 0.85 V         8              -43.0    114          xsection1.xbiquad.xtn   249.0       0.64       35.7       0.60  1.10  2.12
tt, TIA at 0.95 V         7              -43.5    197          xsection1.xbiquad.xtn   252.8       0.57       33.5       0.60  1.10  2.11
slow_cold, TIA at 0.85 V  1              -37.8    61           xsection3.x83           253.8       0.74       28.5       0.63  1.18  2.35
slow_cold, TIA at 0.95 V  1              -38.4    56           xsection2.xbiquad.xtn   252.5       0.70       28.7       0.63  1.17  2.35
tt, constant iref, -40 C  13             -41.4    129          xsection1.xbiquad.xtn   250.6       0.95       41.1       0.59  1.12  2.20
tt, constant iref, 85 C   1              -45.1    176          xsection1.xbiquad.xtn   251.8       0.22       23.6       0.61  1.08  2.03
========================  =============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====

Where the crossings fail
~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing of temperature, supply and TIA common mode trims into the window and meets the THD
row. Four cases miss, and each stands in ``signoff/pending``:

- ss at 1.62 V and 85 C keeps 46 mV on the section_262 tail, short of the 50 mV of the headroom
  row.
- ss with resistors and MIM low is too fast for code 15 (298 MHz, 1.79 dB of ripple), and ff with
  resistors and MIM high too slow for code 0 (204 MHz). The bank's ratio of 1.9 covers the process
  corners with their own passives from code 1 to 15, and the slower followers spread the process
  further than the plan's estimate of the R·C range.
- A constant iref at 85 C leaves 23.6 dB at 500 MHz, because Q falls with the lower gm·R there.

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

==================  =======  ====  ======  ======  ======
Process             Temp. C  Code  1.62 V  1.80 V  1.98 V
==================  =======  ====  ======  ======  ======
tt                  -40      7     251.4   253.0   254.9
tt                  27       7     252.2   253.2   254.3
tt                  85       7     245.7   247.1   247.9
ss, R and MIM high  -40      1     253.0   251.1   252.2
ss, R and MIM high  27       1     255.4   252.4   252.4
ss, R and MIM high  85       1     250.8   247.7   246.6
ff, R and MIM low   -40      15    255.3   257.8   259.8
ff, R and MIM low   27       15    254.4   256.5   258.0
ff, R and MIM low   85       15    245.5   248.5   249.8
==================  =======  ====  ======  ======  ======

====  ========  =======  =======  ========  =======  =======  ========  =======  =======
Code  tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C
====  ========  =======  =======  ========  =======  =======  ========  =======  =======
0     290.3     291.0    284.8    256.8     258.3    253.6    331.7     330.9    321.6
1     284.8     285.4    279.2    251.1     252.4    247.7    326.5     325.5    316.2
2     279.7     280.1    273.9    245.7     246.9    242.2    321.5     320.4    311.1
3     273.7     274.0    267.8    239.6     240.7    235.9    315.6     314.4    305.1
4     269.1     269.4    263.1    234.9     236.0    231.3    311.3     310.0    300.7
5     263.8     264.0    257.7    229.5     230.5    225.9    306.0     304.6    295.4
6     258.7     258.9    252.7    224.4     225.4    220.8    301.0     299.6    290.5
7     253.0     253.2    247.1    218.7     219.7    215.2    295.3     293.8    284.8
8     248.6     248.8    242.7    214.2     215.0    210.5    290.9     289.5    280.6
9     243.6     243.8    237.8    209.2     210.0    205.6    286.0     284.5    275.7
10    238.9     239.1    233.2    204.5     205.3    200.9    281.3     279.9    271.2
11    233.8     234.0    228.2    199.5     200.3    196.0    276.0     274.6    266.1
12    229.4     229.6    223.8    195.0     195.7    191.6    271.7     270.3    261.9
13    224.8     225.0    219.3    190.5     191.2    187.1    267.0     265.7    257.4
14    220.4     220.6    215.0    186.1     186.7    182.7    262.6     261.3    253.1
15    215.8     216.0    210.5    181.8     182.3    178.4    257.8     256.5    248.5
====  ========  =======  =======  ========  =======  =======  ========  =======  =======

After one trim at 27 C and 1.8 V, the cutoff stays between 245.5 and 259.8 MHz over -40 to 85 C and
1.62 to 1.98 V at every process, inside the ±4% window. The slow process trims to code 1 and the
fast one to code 15, so the trim range is used from end to end.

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
