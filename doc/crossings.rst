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
``antsix_loads`` instead (``signoff sim --schematic``). The crossing tables come from one run of
``make crossings`` on the design of commit e3a6aa5, with section_370 extracted finger by finger.
The production-trim tables come from one run of ``make production-trim`` on commit 4e88fd7, with
the merged extraction that CI simulates (the circuit is the same). Both runs predate the power-down
circuit and antsix_iref, which put a switch between the bias diode and the bias line, and neither
was run again since.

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
tt, -40 C                 6              -38.9    147          xsection1.xbiquad.xtn   250.4       0.38       30.5       0.59  1.19  2.24
tt, 85 C                  5              -46.1    160          xsection1.xbiquad.xtn   252.2       0.34       29.0       0.57  1.17  2.23
ss, 1.62 V, 85 C          2              -45.6    52           xsection2.xbiquad.xtn   246.9       0.66       28.9       0.58  1.24  2.51
ff, 1.62 V, -40 C         12             -38.9    172          xsection1.xbiquad.xtn   247.9       0.32       33.0       0.59  1.13  1.99
ff, 1.62 V, 85 C          10             -45.8    93           xsection1.xbiquad.xm1n  250.5       0.36       30.5       0.56  1.10  1.95
ss, R and MIM low         15 (rejected)  -36.0    36           xsection2.xbiquad.xtp   267.1       1.22       37.8       0.63  1.32  2.86
ff, R and MIM high        0 (rejected)   -46.7    133          xsection2.xbiquad.xm1n  222.5       0.95       22.3       0.54  1.06  1.80
tt, TIA at 0.85 V         6              -43.3    114          xsection1.xbiquad.xtn   250.9       0.37       30.6       0.58  1.18  2.26
tt, TIA at 0.95 V         6              -43.5    197          xsection1.xbiquad.xtn   250.1       0.35       30.7       0.57  1.17  2.25
slow_cold, TIA at 0.85 V  2              -37.2    63           xsection3.x11           251.0       0.69       27.5       0.60  1.26  2.50
slow_cold, TIA at 0.95 V  2              -37.7    59           xsection2.xbiquad.xtn   249.8       0.66       27.7       0.60  1.25  2.49
tt, constant iref, -40 C  9              -41.1    134          xsection1.xbiquad.xtn   252.5       0.44       35.5       0.57  1.20  2.35
tt, constant iref, 85 C   1              -44.3    183          xsection1.xbiquad.xtn   247.3       0.33       20.6       0.59  1.14  2.11
========================  =============  =======  ===========  ======================  ==========  =========  =========  ====  ====  ====

Where the crossings fail
~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing of temperature, supply and TIA common mode trims into the window and meets the THD
and headroom rows, ss at 1.62 V and 85 C now included (52 mV on the section_262 tail). Two cases
miss, and each stands in ``signoff/pending``:

- ss with resistors and MIM low is too fast for code 15 (267 MHz, 1.22 dB of ripple), and ff with
  resistors and MIM high too slow for code 0 (223 MHz). Reaching both would take a cutoff ratio of
  about 1.96 between codes 0 and 15, where the bank gives 1.63 with its step of 4.1% at code 0 and
  a step of 4.5%, the most the window allows, would give about 1.70.
- A constant iref at 85 C leaves 20.6 dB at 500 MHz, because Q falls with the lower gm·R there.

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
tt                  -40      6     249.3   251.1   253.2
tt                  27       6     250.1   251.3   252.6
tt                  85       6     243.1   245.0   245.8
ss, R and MIM high  -40      2     251.0   250.2   252.0
ss, R and MIM high  27       2     253.3   251.5   252.3
ss, R and MIM high  85       2     247.7   246.1   246.3
ff, R and MIM low   -40      12    248.4   250.9   252.8
ff, R and MIM low   27       12    247.4   249.6   251.1
ff, R and MIM low   85       12    237.8   241.3   242.7
==================  =======  ====  ======  ======  ======

====  ========  =======  =======  ========  =======  =======  ========  =======  =======
Code  tt -40 C  tt 27 C  tt 85 C  ss -40 C  ss 27 C  ss 85 C  ff -40 C  ff 27 C  ff 85 C
====  ========  =======  =======  ========  =======  =======  ========  =======  =======
0     308.6     310.5    304.1    271.4     273.4    267.9    355.9     357.3    348.5
1     297.3     298.7    292.3    260.3     261.8    256.3    344.3     345.2    336.3
2     287.0     288.1    281.7    250.2     251.5    246.1    333.5     334.0    325.2
3     276.5     277.2    270.9    240.2     241.1    235.8    322.5     322.6    313.8
4     268.0     268.5    262.0    232.0     232.9    227.5    313.4     313.2    304.4
5     259.2     259.5    253.1    223.7     224.4    219.2    304.1     303.6    294.9
6     251.1     251.3    245.0    216.2     216.8    211.7    295.3     294.7    286.1
7     242.8     242.9    236.7    208.5     209.0    204.0    286.3     285.5    277.1
8     236.0     236.1    229.8    202.2     202.7    197.8    279.0     278.0    269.1
9     229.1     229.1    222.9    195.8     196.2    191.5    271.4     270.4    261.6
10    222.7     222.6    216.6    189.9     190.3    185.7    264.4     263.3    254.7
11    216.1     216.0    210.1    183.9     184.2    179.7    257.1     255.9    247.4
12    210.4     210.3    204.4    178.6     179.0    174.6    250.9     249.6    241.3
13    204.8     204.6    198.9    173.4     173.8    169.5    244.6     243.3    235.2
14    199.4     199.3    193.7    168.5     168.8    164.7    238.7     237.5    229.5
15    194.0     193.8    188.4    163.6     163.9    159.9    232.6     231.3    223.5
====  ========  =======  =======  ========  =======  =======  ========  =======  =======

After one trim at 27 C and 1.8 V the cutoff stays between 237.8 and 253.3 MHz over -40 to 85 C and
1.62 to 1.98 V at every process. Only ff at 85 C leaves the ±4% window, at 237.8 MHz with 1.62 V,
because the cutoff at a fixed code falls with the resistors at 85 C (the open ``trim_drift`` row)
and the 27 C trim landed 0.2% low there. The specification's cutoff row is therefore missed after
the production trim, and stands in ``signoff/pending`` as ``cutoff-production-trim``. The slow process trims to code 2 and the fast one to code
12, so each end of the range keeps spare codes.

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

The real bank passes with less margin than one might expect (-0.19 LSB at tt, -0.17 at slow_cold
and -0.23 at fast_hot in the CI run of commit 4e88fd7, each at code 0, where every unit is off).
The node of a switch that is off follows its top plate up during the ramp. In the first drawing of
the bank it still sat at 0.82 V at tt one microsecond after the ramp and at 0.77 V after a
millisecond, because only the off switch's own leakage pulls it down, while the operating point of
an AC bench puts it at vss. The drain junction of that switch then
holds less charge, so after power-up the bank is smaller than AC says at the low codes. The trim on
the tester measures the part as it is, but the trim search of a bench, which runs in AC, counts
these junctions at their larger value.
