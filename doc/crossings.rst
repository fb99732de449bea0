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
crossings`` on commit db4ab43 and one of ``make production-trim`` on commit fb5a505, which run the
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

========================  ============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====
Crossing                  Code          THD dBc  Headroom mV  Least headroom          Cutoff MHz  Ripple dB  Atten. dB  Q195  Q262  Q370
========================  ============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====
tt, -40 C                 5             -39.0    147          xsection1.xbiquad.xtn   254.3       0.39       29.5       0.59  1.18  2.27
tt, 85 C                  5             -46.0    160          xsection1.xbiquad.xtn   248.3       0.35       31.2       0.57  1.16  2.29
ss, 1.62 V, 85 C          1             -45.8    52           xsection2.xbiquad.xtp   257.1       0.92       29.7       0.58  1.23  2.61
ff, 1.62 V, -40 C         10            -39.3    172          xsection1.xbiquad.xtn   252.8       0.34       28.6       0.58  1.12  2.01
ff, 1.62 V, 85 C          9             -46.0    93           xsection1.xbiquad.xm1n  249.9       0.42       28.4       0.56  1.09  2.00
ss, R and MIM low         15            -36.3    37           xsection2.xbiquad.xtp   260.4       0.82       36.5       0.63  1.31  2.92
ff, R and MIM high        0 (rejected)  -46.3    133          xsection2.xbiquad.xm1n  223.7       0.75       27.5       0.54  1.06  1.83
tt, TIA at 0.85 V         5             -43.5    114          xsection1.xbiquad.xtn   255.3       0.38       29.6       0.57  1.17  2.31
tt, TIA at 0.95 V         5             -43.6    197          xsection1.xbiquad.xtn   254.5       0.36       29.7       0.57  1.17  2.30
slow_cold, TIA at 0.85 V  2             -36.8    65           xsection3.xm1           249.3       0.86       31.7       0.60  1.25  2.56
slow_cold, TIA at 0.95 V  2             -37.4    60           xsection2.xbiquad.xtn   248.3       0.82       31.9       0.60  1.24  2.55
tt, constant iref, -40 C  8             -41.3    134          xsection1.xbiquad.xtn   253.9       0.34       33.5       0.57  1.20  2.40
tt, constant iref, 85 C   1             -44.0    183          xsection1.xbiquad.xtn   248.5       0.34       24.9       0.59  1.14  2.15
========================  ============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====

Where the crossings fail
~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing of temperature, supply, TIA common mode and reference law trims into the window and
meets the THD and headroom rows, ss at 1.62 V and 85 C included (52 mV on the section_262 tail).
There the part trims to code 1 (257 MHz), with 0.92 dB of ripple. A constant iref at 85 C keeps
24.9 dB at 500 MHz. One case misses, and stands in ``signoff/pending``:

- ss with resistors and MIM low is too fast for code 15 (260.4 MHz, 0.82 dB of ripple, and 37 mV
  of headroom against the 50 mV of the headroom row), and ff with resistors and MIM high too slow
  for code 0 (223.7 MHz). Reaching both
  would take a cutoff ratio of about 1.96 between codes 0 and 15, where the bank gives 1.71 at tt
  with its step of 4.2% at code 0.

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
tt                  -40      5     252.8   254.3   256.3
tt                  27       5     254.1   254.9   256.0
tt                  85       5     247.1   248.3   249.1
ss, R and MIM high  -40      2     248.7   248.4   250.2
ss, R and MIM high  27       2     251.0   249.8   250.6
ss, R and MIM high  85       2     245.7   244.3   244.7
ff, R and MIM low   -40      10    252.8   254.7   256.4
ff, R and MIM low   27       10    252.0   253.7   254.8
ff, R and MIM low   85       10    242.2   245.5   246.5
==================  =======  ====  ======  ======  ======

====  ========  =======  =======  ========  =======  =======  ========  =======  =======
Code  tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C
====  ========  =======  =======  ========  =======  =======  ========  =======  =======
0     307.6     309.4    302.1    271.1     273.1    267.4    354.2     355.4    345.8
1     295.6     297.0    289.9    259.3     260.9    255.3    341.9     342.7    333.1
2     284.5     285.7    278.6    248.4     249.8    244.3    330.4     330.8    321.4
3     273.4     274.2    267.3    237.6     238.8    233.4    318.7     318.7    309.5
4     263.9     264.6    257.8    228.5     229.6    224.4    308.7     308.6    299.4
5     254.3     254.9    248.3    219.5     220.4    215.3    298.5     298.2    289.2
6     245.4     245.8    239.4    211.1     212.0    207.1    289.0     288.5    279.6
7     236.3     236.6    230.3    202.6     203.3    198.6    279.1     278.4    269.8
8     228.8     229.0    222.9    195.7     196.4    191.8    271.0     270.1    261.6
9     221.1     221.2    215.2    188.6     189.3    184.8    262.6     261.6    253.3
10    214.0     214.0    208.2    182.1     182.7    178.4    254.7     253.7    245.5
11    206.4     206.4    200.7    175.2     175.8    171.6    246.5     245.3    237.3
12    200.2     200.1    194.6    169.6     170.1    166.1    239.6     238.3    230.4
13    193.8     193.7    188.3    163.8     164.3    160.3    232.5     231.2    223.4
14    187.9     187.7    182.4    158.5     158.9    155.1    225.8     224.5    216.9
15    181.5     181.2    176.1    152.7     153.0    149.3    218.8     217.3    209.9
====  ========  =======  =======  ========  =======  =======  ========  =======  =======

After one trim at 27 C and 1.8 V the cutoff stays between 242.2 and 256.4 MHz over -40 to 85 C and
1.62 to 1.98 V at every process, inside the ±4% window. The lowest is ff at 85 C and 1.62 V, because
the cutoff at a fixed code falls with the resistors at 85 C (the open ``trim_drift`` row); the
``cutoff_one_time_trim`` row holds that case at fast_hot in CI. The slow process trims to code 2 and
the fast one to code 10, so each end of the range keeps spare codes.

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
and -0.40 at fast_hot in the CI run of commit fb5a505, each at code 0, where every unit is off).
Section_370's CB unit is now the smallest of the six banks (2.82 um square), so the same few fF
of missing junction charge are a larger share of its LSB.
The node of a switch that is off follows its top plate up during the ramp. In the first drawing of
the bank it still sat at 0.82 V at tt one microsecond after the ramp and at 0.77 V after a
millisecond, because only the off switch's own leakage pulls it down, while the operating point of
an AC bench puts it at vss. The drain junction of that switch then
holds less charge, so after power-up the bank is smaller than AC says at the low codes. The trim on
the tester measures the part as it is, but the trim search of a bench, which runs in AC, counts
these junctions at their larger value.
