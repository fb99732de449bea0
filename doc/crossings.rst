Crossings and production trim
=============================

CI judges every row at three corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors
and MIM high) and fast_hot (ff, 1.98 V, 85 C, resistors and MIM low), and each row that trims runs
its own trim search at its corner. A part on the tester is trimmed once, at 27 C and 1.8 V, and
then lives at every other temperature and supply, and the two extreme corners hide the mixed cases
where the faults of the first cut came from. Two make targets cover this outside CI:
``make crossings`` and ``make production-trim``. Both print their tables in the form used below.
They run section_370 from its extraction, as CI does, and every other block from its schematic.
``CROSSINGS_NETLIST=schematic`` runs section_370 from its schematic with the estimated wiring of
``antsix_loads`` instead (``signoff sim --schematic``). The tables come from one run of ``make
crossings`` on commit 66604f0 and one of ``make production-trim`` on commit d091e42, which run the
same circuit with the merged extraction of section_370 that CI simulates.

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
constant reference need corners of their own. The crossings hold ref_int low (``--at ref_int=0``),
so the rows with ref_int high share the runs from the pin.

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
tt, -40 C                 6              -38.9    147          xsection1.xbiquad.xtn   250.2       0.37       30.4       0.59  1.19  2.26
tt, 85 C                  5              -46.1    160          xsection1.xbiquad.xtn   252.5       0.35       29.6       0.57  1.17  2.28
ss, 1.62 V, 85 C          2              -45.2    53           xsection2.xbiquad.xtn   249.5       0.77       32.2       0.58  1.24  2.59
ff, 1.62 V, -40 C         11             -39.3    172          xsection1.xbiquad.xtn   253.3       0.30       28.4       0.59  1.12  2.01
ff, 1.62 V, 85 C          10             -46.1    94           xsection1.xbiquad.xm1n  250.3       0.38       28.5       0.56  1.10  1.99
ss, R and MIM low         15 (rejected)  -36.8    36           xsection2.xbiquad.xtp   268.4       1.03       33.8       0.63  1.32  2.93
ff, R and MIM high        0 (rejected)   -46.2    133          xsection2.xbiquad.xm1n  223.5       0.84       26.8       0.54  1.06  1.81
tt, TIA at 0.85 V         6              -43.4    114          xsection1.xbiquad.xtn   251.1       0.36       30.5       0.58  1.18  2.30
tt, TIA at 0.95 V         6              -43.5    197          xsection1.xbiquad.xtn   250.3       0.34       30.6       0.58  1.17  2.29
slow_cold, TIA at 0.85 V  2              -36.8    65           xsection3.xm1           252.5       0.80       30.8       0.60  1.25  2.54
slow_cold, TIA at 0.95 V  2              -37.4    60           xsection2.xbiquad.xtn   251.3       0.76       30.9       0.60  1.25  2.53
tt, constant iref, -40 C  9              -41.3    134          xsection1.xbiquad.xtn   251.3       0.36       33.7       0.57  1.20  2.38
tt, constant iref, 85 C   1              -43.9    183          xsection1.xbiquad.xtn   248.1       0.31       24.0       0.59  1.14  2.14
========================  =============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====

Where the crossings fail
~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing of temperature, supply and TIA common mode trims into the window and meets the THD
and headroom rows, ss at 1.62 V and 85 C included (53 mV on the section_262 tail). Two cases
miss, and each stands in ``signoff/pending``:

- ss with resistors and MIM low is too fast for code 15 (268 MHz, 1.03 dB of ripple), and ff with
  resistors and MIM high too slow for code 0 (224 MHz). Reaching both would take a cutoff ratio of
  about 1.96 between codes 0 and 15, where the bank gives 1.63 at tt with its step of 3.9% at code 0,
  and a step of 4.5%, the most the window allows, would give about 1.70.
- A constant iref at 85 C leaves 23.95 dB at 500 MHz, because Q falls with the lower gm·R there.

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
tt                  -40      6     248.6   250.2   252.0
tt                  27       6     249.9   250.7   251.8
tt                  85       6     242.9   244.2   245.0
ss, R and MIM high  -40      2     251.8   251.0   252.8
ss, R and MIM high  27       2     254.7   252.9   253.6
ss, R and MIM high  85       2     249.5   247.5   247.7
ff, R and MIM low   -40      12    247.0   249.0   250.6
ff, R and MIM low   27       12    246.0   247.7   248.8
ff, R and MIM low   85       12    236.5   239.8   240.8
==================  =======  ====  ======  ======  ======

====  ========  =======  =======  ========  =======  =======  ========  =======  =======
Code  tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C
====  ========  =======  =======  ========  =======  =======  ========  =======  =======
0     308.7     311.1    304.0    272.8     275.6    270.0    354.7     356.5    346.9
1     297.4     299.3    292.2    261.4     263.7    258.2    343.2     344.4    334.9
2     286.9     288.5    281.5    251.0     252.9    247.5    332.5     333.3    323.9
3     276.3     277.5    270.6    240.7     242.2    236.8    321.5     321.9    312.7
4     267.5     268.4    261.7    232.1     233.4    228.1    312.3     312.4    303.3
5     258.5     259.2    252.5    223.4     224.5    219.4    302.9     302.7    293.7
6     250.2     250.7    244.2    215.5     216.4    211.4    294.1     293.7    284.8
7     241.7     242.0    235.7    207.5     208.2    203.4    285.1     284.5    275.8
8     234.7     234.9    228.7    200.9     201.5    196.8    277.6     276.8    268.2
9     227.5     227.6    221.6    194.2     194.7    190.2    269.9     269.0    260.5
10    220.9     220.9    215.0    188.1     188.5    184.1    262.7     261.7    253.4
11    214.1     214.0    208.2    181.8     182.2    177.9    255.3     254.1    246.0
12    208.3     208.2    202.5    176.6     176.9    172.7    249.0     247.7    239.8
13    202.5     202.3    196.8    171.2     171.5    167.4    242.5     241.2    233.4
14    197.1     196.8    191.4    166.3     166.6    162.6    236.5     235.2    227.5
15    191.5     191.2    185.9    161.3     161.5    157.6    230.3     228.9    221.4
====  ========  =======  =======  ========  =======  =======  ========  =======  =======

After one trim at 27 C and 1.8 V the cutoff stays between 236.5 and 254.7 MHz over -40 to 85 C and
1.62 to 1.98 V at every process. Only ff at 85 C leaves the ±4% window, at 236.5 MHz with 1.62 V
and 239.8 MHz with 1.8 V, because the cutoff at a fixed code falls with the resistors at 85 C (the
open ``trim_drift`` row) and the 27 C trim landed 0.9% low there. The specification's cutoff row is
therefore missed after the production trim, and stands in ``signoff/pending`` as
``cutoff-production-trim``. The slow process trims to code 2 and the fast one to code 12, so each
end of the range keeps spare codes.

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

The real bank passes with less margin than one might expect (-0.26 LSB at tt, -0.23 at slow_cold
and -0.32 at fast_hot in the CI run of commit 378e3c5, each at code 0, where every unit is off).
The node of a switch that is off follows its top plate up during the ramp. In the first drawing of
the bank it still sat at 0.82 V at tt one microsecond after the ramp and at 0.77 V after a
millisecond, because only the off switch's own leakage pulls it down, while the operating point of
an AC bench puts it at vss. The drain junction of that switch then
holds less charge, so after power-up the bank is smaller than AC says at the low codes. The trim on
the tester measures the part as it is, but the trim search of a bench, which runs in AC, counts
these junctions at their larger value.
