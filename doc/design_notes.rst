Design notes
============

Each note is a failure met while the design was built, with its cause and what was done. Figures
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

Closing the corners
-------------------

The fourth attempt on the distortion row moved the level shift, the tails and I·R together, each
step checked with the thd bench at slow_cold, at ss/1.62 V/85 C, at fast_hot and at ff/1.62 V/85 C
(schematic, banks not yet refitted, so the trim codes moved too).

.. list-table::
   :header-rows: 1

   * - Step
     - THD at slow_cold
     - Least tail margin, slow_cold and ss at 85 C
   * - first cut
     - -32.7 dBc
     - 23 and 2 mV
   * - resistor unit 2.15 to 2.75 um (I·R +19%)
     - -32.3 dBc
     - -6 and -39 mV
   * - followers 120 to 360 um
     - -35.8 dBc
     - 19 and -4 mV
   * - tails and bias diode twice as wide
     - -36.1 dBc
     - 32 and 17 mV
   * - followers at 50 uA
     - -36.6 dBc
     - 49 and 42 mV
   * - M1 240 to 160 um
     - -37.8 dBc
     - 40 and 28 mV
   * - tails four times as wide, resistor unit 2.55 um, banks refitted
     - -37.0 dBc
     - 58 and 57 mV

After the later changes below (matched mirror fingers, 10% more tail current, RS of 4½ units) and
with section_370 extracted, the thd row reads -38.2 dBc at slow_cold and -37.0 dBc at the worst of
30 seeds there, with 59 mV of headroom (signoff run). The stretch of -40 dBc is not reached at
slow_cold.

Wider M1 raised the distortion
------------------------------

Doubling M1 to 480 um gave 20 mV more tail headroom but 3 dB more distortion at every corner, and
narrowing it to 160 um gave 1.2 dB less for 13 mV of headroom. We kept 160 um. The larger gate
capacitance loads the follower and the previous x node, and the effect is bigger than the change in
the pair's own linearity.

Shorter mirror lost current
---------------------------

Shortening the tails, sinks and bias diode from 0.5 to 0.3 um gave 25 mV more tail headroom but cost
1.2 dB of distortion, because the tails, at a lower VDS than the diode, then carry less current than
the mirror ratio says. The mirror went back to 0.5 um and was made wider instead.

Slow followers
--------------

A 600 um follower at 50 uA has about 170 fF of its own well junction on its output and dropped 2 dB
at 250 MHz relative to 25 MHz. Fitting the sections to their old f0 and Q then left the chain at
code 0 with the cutoff at 215 MHz. The follower was cut to 360 um. It still adds phase at 250 MHz,
and it spreads the trim codes over process (slow_cold trims to code 1 and fast_hot to 15 with
section_370 extracted, against 3 and 10 in the first cut), because its gm and its well capacitance
move in opposite directions over process. The trim range is therefore used from end to end.

Fitting each section alone
--------------------------

With the new followers and M1, fitting each section to the f0 and Q that its block bench gave in
the first cut left 1.2 dB of ripple in the chain. The block bench reads Q from the gain at the -90
degree point, which depends on the phase of the input network, so the same reading no longer meant
the same section. The six bank sizes were then fitted on the whole chain at tt and code 6, by
Gauss-Newton on the relative gain at 14 frequencies from 25 to 600 MHz, against the first cut's
chain response. The fit matched within 0.1 dB in the passband, and the chain trims to code 6 at tt
on the schematic.

Wiring of the drawn section
---------------------------

Extracted, section_370 carries about 104 fF of wiring on each vc and 71 fF on each x, against the
10 and 13 fF of the schematic's estimate, and with the schematic's banks the chain trimmed to code 9
at tt. The fixed plates of its banks were cut by the area of that wiring, 29 um² on CA and 14 um²
on CB. In the final fit the schematic section has plates of 9.06 and 7.49 um, and the drawn one
7.26 and 6.50 um, which puts the extracted section within 0.4% of the schematic's f0 and 0.7% of
its Q at code 6 (blocks bench, tt).

The wiring is not all to ground. The drawn section couples e to its own x through M2's interleaved
source and drain metal (18 fF), vc to the tail node through M1's (28 fF), and x and vc to the bank
bottom plates. With the schematic's estimates the q370_shift row reads up to +5.9% at fast_hot.
Lumping the extracted totals to ground instead gave -5.5% at slow_cold (on the layout before the
last bank fit), so neither simple estimate
predicts the drawn Q within 5% at every corner, and the row stays open.

Mirror fingers of different widths
----------------------------------

To cut the simulation time of the extracted section, the tails were drawn in 20 fingers of 20 um
instead of 80 of 5 um, while the bias diode kept its 4 um fingers. The narrow diode then set the
wide tails about 4% higher than their ratio, and the whole chain moved: the passband gain at tt
read +0.99 dB, the noise at fast_hot 0.78 mVrms, and the tails at slow_cold kept only 30 mV. The
diode and every sink now use fingers of 16 to 20 um. With the ratio restored, slow_cold lost 1.2 dB
of distortion, so the tails were widened by 10% (440 um, 27.5 times the diode), and the banks were
fitted again on the chain and on the drawn section.

Gain and noise after the wider tails
------------------------------------

With the extra tail current the chain's gain at 20 MHz read +0.91 dB at tt and the noise at
fast_hot 0.806 mVrms, just over the specification's 0.8. RS went from 4⅓ to 4½ units (the third
parallel unit was then a shorted dummy in the layout), which brought the gain to +0.10 dB at tt and the
noise to 0.79 mVrms. The noise follows the gain only weakly, because most of it comes from the
tails and the last section. The tails run at 0.56 uA/um for their headroom, which raises their gm
and so their noise current, which reaches the output through RC. The first cut, with tails at
2.5 uA/um and a shorter resistor unit, gave 0.59 mVrms.

Cutoff drift at a fixed code
----------------------------

The project's trim_drift row trims at 27 C and 1.8 V at the corner's process, keeps the code, and
reads the cutoff at the corner's own supply and temperature. It gives +0.2% at slow_cold and -2.6%
at fast_hot against ±2.5% (signoff run). The cutoff follows 1/R of the res_high_po units (+0.05%/K)
almost fully, because the PTAT reference keeps gm·R and not R·C. In the first cut the followers and
the input pairs, whose poles move with gm, took back part of it, and the estimate then was -1.8% at
85 C. The slower followers of the corner work take back less.

Three attempts are recorded, each from the drift bench with section_370 extracted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - slow_cold
     - fast_hot
   * - 1
     - corner work, PTAT reference into one bias diode
     - +0.23%
     - -2.61%
   * - 2
     - margins work: sections 262 and 370 at 1.5 times the current, wiring loads, wider bank,
       10 uA reference into a 17 um diode
     - -0.16%
     - -2.69%
   * - 3
     - replica tail at the tails' own VDS in place of the diode (see below)
     - +7.70%
     - -3.81%

The chain's cutoff at a fixed code follows the stage currents almost in proportion (the followers'
poles and gm2 in r), so the bias law sets the drift. The plain diode's ratio falls at low VDS, which
takes current away at slow_cold and offsets part of res_high_po's coefficient there. No law tried so
far holds fast_hot inside ±2.5%, and the row stands in signoff/pending with the figure of attempt 2,
the design in use.

Passband gain after the resistor change
---------------------------------------

Attempt 2 lengthened every resistor, which left the section gain GM·RC at 1.13 and the chain's
gain at 20 MHz at +1.6 dB, outside the ±1 dB of ``gain_typical``. RS went from four units to four
and a third (three units in parallel), which brought the section gain to 1.06 and the chain to
-0.07 dB at tt. The extra degeneration also lowered the distortion (attempt 3).

Model cutoff 9% low with plain biquads
--------------------------------------

The first model fitted each section, measured from its input to its follower's output, with a
second-order low-pass (A, f0 and Q) over 1 to 600 MHz. Each fit was off by 0.1 to 0.4 dB rms, and
the errors added up in one direction, so the model's cutoff came out 5.8%, 9.3% and 9.6% below the
chain's at codes 0, 6 and 15 (model bench, tt). Two shapes were missing. Section_370's x node has a
zero near 520 MHz, from the resistor in series with the active inductor, and the followers of
sections 195 and 262 roll off like a real pole near 450 MHz with a dip where the next section
resonates. Each section is now a biquad with a zero (section_370) or with its follower's pole
(sections 195 and 262), fitted only below that dip (1 to 250 MHz) and the error is under 0.2 dB
rms. f0 no longer follows a straight line in 1/f0 either, so 1/f0², Q and the pole go through the
three measured codes. The cutoff then agreed within 0.3% at tt.

Block benches at the wrong common mode
--------------------------------------

With the shapes fixed, the product of the three measured block responses still put the cutoff
0.3% to 0.8% above the chain's. Every block was driven at the TIA's 0.90 V, while sections 262 and
370 sit at the 1.03 V and 1.02 V that the follower ahead of them gives in the chain, so their
pairs ran at another operating point. The model bench now reads those levels from the chain's
operating point and drives each block there, which left -0.3% to +0.2% between the measured blocks
and the chain.

Register in the startup bench hangs on the second polarity
----------------------------------------------------------

The startup bench used to run both input polarities in one deck, with ``alterparam`` and
``reset`` between them. With the trim register in Icarus under d_cosim, the second run printed
"This VVP simulation has already run and can not be reused" and ngspice then waited with no CPU use
until the time-out. d_cosim can't restart its simulator, so each polarity is now a deck of its own.
ngspice also exits with 0 when it can't load the Icarus library and runs on with every digital
output low, so the bench fails on that message itself.

Trim range and Q over the codes
-------------------------------

The first refit of the wider bank (a step of 4% at code 0, with each bank's unit share left where
the old fit had put it) trimmed every corner with spare codes, but the ring-down at code 15 and
slow_cold fell to 35.6 dB and 2 of 30 seeds at slow_cold missed the ripple limit (1.04 and 1.11 dB
at codes 3 and 4). In both the cause was Q rising with the code. A bank adds the same capacitance
share to CA and CB only if its units keep the ratio of the whole nodes, parasitics included, and the
larger units of the wider bank moved a = CB/CA down at the high codes. The B units of sections 262
and 370 went up against their A units (by 6% and 10% in area), the chain was fitted to the landed
design's response at tt with the Q of the 262.5 and 370 MHz poles taken 10% lower, and the step at code 0 was
set to 4.1%. The trim bench now reads codes 6, 2 and 11 at tt, slow_cold and fast_hot, the ring-down
at code 15 and slow_cold is 43.1 dB, and 30 of 30 seeds trim at slow_cold and at fast_hot (CI run of
commit e3a6aa5).

A replica tail for the mirror
-----------------------------

The bias diode sits at about 0.6 V while the tails sit at 0.17 V (slow_cold) to 0.63 V (fast_hot),
and an L 0.5 um nfet changes its current by about 2% per 100 mV there, more near VDSAT. A replica
tail (one tail finger, its drain held by an M1 replica pair whose gates sense section_370's input)
held every tail within 3.1% of its ratio at every corner. It moved the cutoff at a fixed code by
+7.7% between 27 C and slow_cold, though (attempt 3 in the table above), so the trimmed part would
leave the window when it cools down, and it let the chain's common mode reach vbn, where a tone
burst settled with the 60 ns time constant of the 18 pF gate line. The plain diode stays. The function
bench prints every tail's and sink's current per width against the diode's: the tails read 0.86 to
1.03 and the sinks 1.02 to 1.11 over the three corners, which is short of the 3% aim and stands in
signoff/pending.

A first replica that built its own x, follower and M1 from a resistor and two sinks on vbn had a
second operating point. Its sinks draw more as vbn rises, and with the replica x pulled to ground
the replica tail sits in triode, so vbn stays high. The operating point found that state at tt.

Model fit after the margins work
--------------------------------

The model bench stopped with singular normal equations, and with the fit made robust its cutoff
missed the chain by 6.5% at code 0 at tt and gave no response at fast_hot. Fitted at every code,
the follower's pole traded against Q and went to 32 ps or to zero, and the chain's cutoff at code 0
(313 MHz) lay above the 250 MHz top of the fit band. The pole is now fitted at code 15, where the
resonance lies furthest below it, and held at the other codes, the top of the band scales with the
section's f0, and the damping of the fit adds lambda to the diagonal. The cutoff error is 0.78%,
0.29% and 1.26% at tt, slow_cold and fast_hot.

Distortion with the wiring estimates
------------------------------------

THD at slow_cold reads -37.5 dBc, and -36.9 dBc at the worst of 30 seeds, against -38.2 and -37.0
dBc before the margins work. The wiring estimates now load sections 195 and 262 as well as the
drawn section (the tail node, vc and x), and taking them off section_195 alone gives its block 0.8
dB less HD3 at slow_cold. The earlier figures left that wiring out of the schematic sections.
Scaling the followers with the M1 pairs they drive and lowering the design Q changed THD by less
than 0.3 dB. More I·R would buy it back, but the tails keep only 62 mV of headroom at slow_cold.

Register deck in a folder with capitals
---------------------------------------

The startup decks hung without CPU in a run folder whose path held a capital letter. ngspice
lowercases the d_cosim model line, so Icarus could not open the compiled register, printed "Unable
to open input file" and never started. The deck now names the compiled register relative to its
run folder, where ngspice runs.

Follower pole above the model's Nyquist rate
--------------------------------------------

With the parallel fingers of section_370 merged in its extraction, the fit at tt held the pole of
section_262's follower at 0.0004 ps, which leaves no pole in the band. The model prewarps a pole
with tan(T/2tp), which has no meaning once the pole lies above the Nyquist rate of its 0.125 ns
step, and it returned NaN, so the cutoff search ended at its 100 MHz floor at every code. The fit
now writes a pole under T/pi (0.0398 ns) as zero, and the model stops on a time constant between
zero and T/pi, or below zero, at any of the 16 codes after interpolation. The cutoff error is
0.80%, 0.22% and 1.28% at tt, slow_cold and fast_hot. Section_262's pole at fast_hot (44.6 ps)
lies just above the limit.

Model bench time
----------------

The faults check reruns the model bench at three corners for the fault on the output buffer. At tt
the bench took 281 s of CPU, 238 s of it in Icarus, most of that over the eight SNDR records of
65536 samples at 1 GS/s (4.3 million model steps). A profile showed Icarus loading every real
through VPI. A model step cost about 25 us before the noise and 40 us with it, and fewer scheduler
events alone could not have cut that to a third. The records now run in Verilator. Its build takes
about 27 s, the runs about 6 s, and every figure of the three corners equals that of Icarus to the
last printed digit. The bench takes 78 s of CPU at tt, against 281 s on the same machine and load.

Merged fingers against Magic's fingers
--------------------------------------

Magic extracts section_370 finger by finger, 294 transistors where the schematic has 24, and
every bench simulated that netlist at three to four times the schematic's cost. ``make layout`` now
writes the project's own netlist from Magic's capacitance-only extraction, in which fingers with
the same model, L, gate, bulk and pair of diffusion nets are one device with W summed and nf the
count (``layout/antsix_netlist.tcl``). That leaves 22 transistors. Each finger is turned to the
merged device's drain before its areas are added, because Magic draws half of them the other way
round. An .op of both netlists at tt gives the same junction capacitance on every net to 1 aF
(sp 322.48 fF, vcp 60.52 fF, ep 58.98 fF, outn 40.78 fF), where a plain sum of AD and AS would
have put about 8.6 fF too much on each tail node.

Both netlists were run from the same drawing, the finger-by-finger one through signoff's own
extraction in a worktree of commit c39769b and the merged one through the ``extracted`` key, each
bench by its own ``signoff sim`` at tt. CPU time is user time on the machine the README names, with
five to nine benches running side by side, where a bench takes about a third longer than alone.

.. list-table::
   :header-rows: 1
   :widths: 14 34 18 18 8 8

   * - Bench
     - Figure
     - Fingers
     - Merged
     - CPU s, fingers
     - CPU s, merged
   * - function
     - gain at 20 MHz (dB)
     - +0.107
     - +0.107
     - 49
     - 11
   * - startup
     - supply current (mA)
     - 3.058
     - 3.058
     - 41
     - 10
   * - trim
     - cutoff (MHz), ripple (dB), attenuation (dB)
     - 250.48, 0.360, 30.66
     - 251.31, 0.369, 30.62
     - 49
     - 18
   * - thd
     - THD (dBc), headroom (mV)
     - -43.43, 155.6
     - -43.42, 155.6
     - 97
     - 25
   * - noise
     - noise (mVrms)
     - 0.6075
     - 0.6089
     - 50
     - 19
   * - stability
     - ring-down (dB)
     - 49.03
     - 48.93
     - 139
     - 29
   * - drift
     - cutoff drift (%)
     - 0
     - 0
     - 62
     - 21
   * - powerup
     - bank error (LSB)
     - -0.19
     - -0.19
     - 6
     - 6
   * - q370
     - Q370 shift (%)
     - +1.03
     - +1.75
     - 9
     - 8

THD and ring-down agree within 0.1 dB, ripple and attenuation within 0.04 dB, and noise within
0.3%. The model bench's figures moved from 0.78% to 0.80% (cutoff error) and from 41.21 to 41.18 dB
(peak SNDR), with its records moved from Icarus to Verilator as well (445 against 78 s). The cutoff is
0.33% higher with the merged netlist, just past 0.3%, and Q370 moves from +1.03% to +1.75% against
the schematic. Both come from the tails. Leaving only the tails as fingers in the merged netlist
gives 250.62 MHz, and leaving every transistor as fingers gives back 250.48 MHz, so the tails carry
0.68 of the 0.83 MHz. The kit's BSIM4 cards give one device of nf fingers about 4% more drain
capacitance than nf separate devices of the same size (441 against 424 fF for a tail at tt, 318
against 308 fF with no junction areas), and they put the body resistance network (50 Ohm per
branch, not scaled with nf) in once where the fingers put it in 33 times in parallel, which adds
about 16 uS at 400 MHz on the tail node. The schematic writes the tails with nf as well, so the
merged netlist now models them the same way as the reference it is held to.

The merge also changes which mismatch sample each fixed seed draws, so the 30 seeds at slow_cold
were compared as distributions (``signoff sim ... thd stability --corner slow_cold --samples 30``).

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Row
     - Fingers, mean
     - Fingers, worst
     - Merged, mean
     - Merged, worst
   * - thd_seeds (dBc)
     - -37.45
     - -36.86
     - -37.48
     - -36.91
   * - stability_seeds (dB)
     - 42.94
     - 41.35
     - 42.81
     - 41.72

The worst ring-down moves by 0.37 dB, under 0.5 dB. The two seed runs took 6301 and 1511 s of CPU.

Logic bench blind to the clock edge
-----------------------------------

The logic bench raised load a quarter period after a rising edge and read trim a quarter period
after the next one, so a register that took the code on the falling edge passed every check.
Each write now reads trim 1 ns before the rising edge that takes the code and 1 ns after it, and
the falling-edge register fails 207 checks (``trim_reg_falling_edge``). We also tried the reset
cases on a synchroniser of one stage. It still passes the release exactly on the edge, where
either outcome is allowed, but fails the other 87 phases.

Delay cells on rst_n
--------------------

With the synchroniser in, rst_n kept the input delays of data, and the flow repaired the removal
check at the synchroniser's reset pins by putting two delay cells on rst_n. They slowed the
assertion by about 3 ns to no purpose, because the synchroniser takes a release at any phase.
rst_n is now a false path, the delay cells are gone (33 cells instead of 35) and the flow's rows
are unchanged (setup slack 12.62 ns at the slow corner, hold slack 0.100 ns at the fast one, from
``signoff sim signoff/antsix.toml flow``).

The macro in a plain deck
-------------------------

An ngspice deck built on the kit's classic library (libs.tech/ngspice) stopped with "Undefined
parameter [sw_pw_dnw_cj]", because antsix_loads computes the well capacitors from junction
parameters that only the combined models define. With the combined library but without the kit's
spinit as .spiceinit, the deck ran in ngspice's default mode and gave 237.4 MHz at code 6 at tt
against 251.7 MHz, 5.7% low in both views. The README names the combined library and the
spinit, and ``tests/bench/example.test`` runs ``benches/antsix_example.sp`` from a folder that
holds only the spinit and checks that ngspice reports the hsa mode.

Model noise above 250 MHz
-------------------------

The model's noise density was fitted from each section's .noise from 1 to 250 MHz, while its
records at 1 GS/s count every frequency up to 500 MHz and fold the rest into that band. Fitted from
1 to 500 MHz, the densities at tt moved from 22.1, 17.3 and 15.8 nV/rtHz to 23.1, 17.8 and
15.4 nV/rtHz (sections 195, 262 and 370). At code 6 the model's records hold 0.906 mVrms of noise
against 0.874 mVrms from the chain's .noise from 1 to 500 MHz (tt, model bench with section_370
extracted), and dr_db moved from 41.18 to 41.16 dB.

Reference loop too slow to wake
-------------------------------

The first antsix_iref put MA and MB at 380/2 um and 3200/2 um (inversion coefficient near 0.1)
with L 2 um pfets of 80 um. It held the law within 1.5% of the bench's generator over the three
corners, but its gate line carried about 60 pF, and from ``on`` rising the current took 0.63 to
0.98 us to settle within 1%, which leaves nothing of the 1 us wake-up at slow_cold. With MA at 96/2
um, MB at 708/2 um, 32/1 um pfets and the cascode biases at 8 and 5 uA instead of 1.3 uA, the same
settling takes 0.2 to 0.3 us at the three corners, and 0.3 to 0.4 us with the slower start-up node
that a later note describes (scratch decks of antsix_iref alone into the bias diode, schematic). The
price is the law at -40 C: at slow_cold the current sits 3.0% above the generator's ratio at tt,
against 1.5% before. Pairs at L 1 um were 1.5 to 4.3% off there, and pairs at L 0.5 um 3.2 to
4.6%, so L 2 um stays. The smaller pair also spreads more: 3.4% sigma/mean over 30 seeds at
slow_cold, against 1.8% before.

Reference current following the supply
--------------------------------------

A version of antsix_iref with plain pfets and a stacked cascode diode on MA moved its current by 2.2%
at tt and 4% at slow_cold from 1.62 to 1.98 V. The output pfet sees the supply across its drain,
and at 1.62 V the stack of two VGS left the mirror pfet of MA in triode. Every pfet of the loop and
the output now has a cascode with its gate at pc, and the nfet cascodes take nc from a long diode,
as in the first version. The change from 1.62 to 1.98 V is then 0.1 to 0.3% at the three processes.

Boost ended before it began
---------------------------

The first wake-up boost compared a copy of the line's current with nine tenths of a copy of vd's
current on a node that started low and was pulled up by the smaller copy. The pfet mirror at L 4 um
took about 300 ns to come up, and in that time the threshold copy reached the node first, so the
boost ended 80 ns after pd fell and the wake at tt took 1.32 us. The mirror now runs at L 1 um and
settles in about 30 ns, and the detecting node is held high while the boost is off, so that only
the line's own current, once it exceeds the threshold, can pull it down. The wake at tt then took
0.29 us.

Boost chasing the reference's overshoot
---------------------------------------

With ref_int high, antsix_iref rings for about 100 ns after it starts, with peaks of 1.4 to 1.8
times its settled current at fast_hot. The boost drives the line to vd's value at the moment it
ends, so the line was left up to 24 mV high, and the tails reached 1.65 times their settled current
at tt and 1.52 at fast_hot in the mode_toggle run. The boost is now held off while the reference's
start-up node su is above about the nfet threshold (antsix_iref's busy output), and xsud, which
empties su, is a weak lvt device (0.42/4 um), so that su falls only after the loop has settled.
The first cut of the busy inverter had its weak device on the wrong side, and its threshold sat near
1.3 V at fast_hot. With the weak pfet the worst tail in mode_toggle is 1.15 times its settled
current.

Line charged slowly while the reference starts
----------------------------------------------

While busy held the boost off, the line stayed joined to vd, and antsix_iref charged the whole 25 pF
with its 7 uA at slow_cold. When the boost finally ran, the chain had spent 0.5 us half biased and
took 0.6 us more to settle, and the wake with ref_int high read 1.42 us. The line is now held at vss
and opened from vd until busy falls, so the boost starts from the same state as with the pin. The
wake then reads 0.52 us at slow_cold.

Output switch leaking at fast_hot
---------------------------------

The first drain switches of antsix_outbuf were 48/0.15 um pfets. With pd high and an output held at
0 V, the follower pulls the switch's drain to the output, and at fast_hot the switch leaked 1.89 uA
into each output against the limit of 1 uA. At L 0.35 um and 120 um the leakage is 0.011 uA and the
drop at 0.4 mA stays near 20 mV.

Reference at zero current in the operating point
------------------------------------------------

With ref_int high, the trim, thd and noise benches at fast_hot read a cutoff of 0.1 MHz and a THD of
+3 dBc. The operating point had landed on the loop's second state at zero current, which a part
never reaches, since it always starts from a supply ramp or from pd. Those benches now start
antsix_iref's gate line at 0.55 V with a .nodeset, and start-up itself is judged by the reference
and powerdown benches, which begin from a supply at zero or from pd.

Operating point in gmin stepping
--------------------------------

With the wake-up comparison in antsix_bias, every operating point failed its first Newton run and
its dynamic gmin stepping, and took about 2100 iterations of true gmin stepping instead of about
300. The trim search solves one for each of its 16 codes, so it took 2.4 times as long, and CI's CPU
time rose with it. While the boost was off, the pfet mirror's gate, MR's drain and MR2's source
floated. Each of them now sits at a rail while the comparison is off: a pfet pulls the mirror's
gate to vdd, an nfet holds MR's drain at vss, and MR2's gate is switched to the line only while the
boost runs. The operating point then needs 213 iterations at fast_hot and 310 at tt, as the chain did before.

Wake-up lost in the mode changes
--------------------------------

After that change, mode_toggle read 189 mV of common-mode error at tt: on waking with ref_int high,
the latch cleared at the moment the boost should have started, and the line was left to the diode
alone. With the transient's step limited to 0.5 ns the same sequence woke correctly, and with 1 ns
or 5 ns it did not. MR2's source, then switched by a series nfet, floated while the boost was off
and was kicked below vss when the line was pulled down. MR2 therefore conducted as the boost began
and cleared the latch. With MR2's source at vss and its gate switched instead, the sequence reads
0.28 mV at 5 ns and 0.26 mV at 1 ns.

Line on a switch that does not conduct
--------------------------------------

In the first signoff run with the comparison's nodes fixed, stability_seeds read 37.9 dB in one
seed at slow_cold. The error after a held step decayed with about 25 ns, and with the link between
vd and the line replaced by a 1 Ohm resistor the same seed read 56.8 dB. At slow_cold vd sits at
0.67 V, so the link's pfet (VSG 0.67 V) was off and its nfet (VGS 0.95 V with about 0.8 V of
threshold under body effect) was barely on, and the line hung on hundreds of kOhm. The link and the
pin's switch are now lvt nfets 10 um wide. The seed reads 54.5 dB, and the nominal ring-down at
slow_cold 43.0 dB.

Latch between its states
------------------------

With the link as one nfet gated by the latch, the operating point of the same seed settled with
the latch's two outputs at 0.75 and 0.77 V, the boost half on, and the line 110 mV under vd. A NOR
latch that keeps its state with both inputs low has a third, unstable, solution, and the solver can
land there. det is now pulled low whenever the latch is clear, so that done holds the latch clear
while running and the operating point has one solution. det is charged high in power-down instead,
so that only the line's own current can end the boost after pd.

Boost ended early on a coarse step
----------------------------------

In the clean CI run of commit 7354568, mode_toggle read 9.1 mV at tt: on the wake back to the pin,
the latch cleared with the line at 0.24 V, and the diode alone took the line the rest of the way.
The boost's loop settles in a few nanoseconds, and the mode-change transient ran with a 5 ns step.
With the same circuit and a 1 ns step the sequence reads 0.22 and 0.04 mV at tt, 0.46 and 0.07 mV
at slow_cold and 0.11 and 0.03 mV at fast_hot, so the bench now steps at 1 ns. The wake-up runs
step at 0.2 ns.

Stop band lost at the lowest codes
----------------------------------

A part at slow_cold that needs code 0 or 1 to reach 250 MHz kept less than 24 dB at 500 MHz. The
banks had been fitted on the chain at tt and code 6 alone, and the six nodes did not hold the same
share of fixed capacitance, parasitics included. In place in the chain at slow_cold, read at the
-90 degree point of each section's x against its own input (scratch decks, section_370 from its
schematic), f0 rose from code 6 to code 0 by 1.53 in section 195, 1.46 in section 262 and 1.58 in
section 370, and Q370 rose by 12%. The chain's cutoff rose by only 1.28, because the followers and
the output buffer do not move with the code, so at code 0 the 370 MHz pole sat near twice the
cutoff. With section_370 extracted, the attenuation at twice the cutoff at codes 0 and 1 of the
slow process read 23.9 dB at -40 C and 1.62 V and 22.5 dB at -40 C and 1.98 V (``stopband``
bench), and the 30 seeds at slow_cold, which trim to codes 1 to 3, kept 24.01 dB at worst at
500 MHz (``trim`` bench, ``attenuation_seeds`` row). Neither had been judged before, because the
attenuation row ran only without mismatch, where slow_cold trims to code 2.

The 12 bank sizes were fitted again at slow_cold by Gauss-Newton on those in-place readings, with
f0 and Q at code 6 held, Q held equal at codes 0, 6 and 15, and one f0 ratio for every section.

.. list-table::
   :header-rows: 1

   * - f0 ratio, code 0 to code 6
     - Chain's step at code 0
     - Cutoff ratio, codes 0 to 15
     - At twice the cutoff, code 0
     - Result
   * - 1.534 in every section (section 195's own)
     - 6.4%
     - 2.02
     - 29.3 dB
     - steps too coarse for the trim procedure's 0.48 dB
   * - 1.39 in every section
     - 4.7%
     - 1.74
     - 30.1 dB
     - kept
   * - 1.39, and 1.43 or 1.47 in section 370
     - 4.4% and 4.1%
     - 1.69 and 1.64
     - 28.7 and 27.2 dB
     - shorter trim range, for 0.7 and 1.3 dB more at fast_hot's code 11

The figures are at slow_cold with section_370 from its schematic (scratch decks), where the old
banks gave a step of 4.7%, a ratio of 1.73 and 24.6 dB. With the kept sizes and section_370 drawn
and extracted again, the ``stopband`` bench reads at least 28.2 dB (code 0, -40 C, 1.98 V) over 1.62
and 1.98 V and -40, 27 and 85 C, the 30 seeds at slow_cold trim to codes 1 to 3 with at least 28.2
dB at 500 MHz, and the corners still trim to codes 6, 2 and 11 (CI run of commit 378e3c5). At
fast_hot the attenuation after trim fell from 31.6 to 29.1 dB. The old section_370 was the steepest
of the three, which had placed its pole further above the cutoff at fast_hot's high codes.

Noise, THD and the one-time trim after the bank resize
------------------------------------------------------

The banks of the previous note cost three cases that had held. With section_370 extracted and the
benches of this note, the banks of commit fc35646 against those before it (``signoff sim`` on
scratch copies of the project, one for each set of sizes):

- Output noise at ss, 85 C and 1.62 V after trim, 1 to 250 MHz: 0.802 against 0.776 mVrms (both
  trim to code 2). The slow process's low codes had more peaking (ripple at slow_cold 0.78 against
  0.69 dB), and most of the rise followed section_370's banks, which the resize had given more
  fixed capacitance.
- THD of the 400 mVpp tone at slow_cold with the TIA's common mode at 0.85 V, codes 0, 1 and 2
  without a trim: -37.54, -37.19 and -36.82 against -38.13, -37.68 and -37.22 dBc. THD worsens by
  about 0.35 dB with each code step up, as the capacitance of every node grows, and the resize had
  given the low codes more capacitance in every section.
- Cutoff at ff, 85 C and 1.8 V at the code trimmed once at 27 C and 1.8 V: 239.8 against 241.8 MHz,
  because code 12 fell at 247.7 MHz at 27 C (0.9% under 250 MHz).

The benches had not shown them. The noise bench swept ``dec 50 1e6 250e6``, which ends at 239.9 MHz,
its last point under the stop frequency, so ``onoise_total`` left out the band where the density is
highest; the noise row was judged only at the three corners; the 30 seeds ran THD at 0.90 V only;
and no row kept a trimmed part's cutoff at ff and 85 C. The noise sweep is now linear in 1 MHz
steps from 1 to exactly 250 MHz (the model bench's, 1 to 500 MHz, likewise), and four rows hold
the cases: ``noise_slow`` (slow process at 1.62 and 1.98 V, 27 and 85 C), ``thd_low_codes`` (codes
0 to 2 at 0.85 V, where THD is worse than at 0.95 V by 0.5 dB), ``thd_seeds`` (each seed trimmed
at 0.90 V, the tone at 0.85, 0.90 and 0.95 V, ``thd_tia`` bench) and ``cutoff_one_time_trim``
(fast_hot at 1.62, 1.8 and 1.98 V, ``drift`` bench).

Each set of sizes below holds every node's capacitance at code 6 and changes how it moves with the
code. The ratios are f0 from code 6 to code 0, first-order targets scaled from the fc35646 fit (1.39
in place); the figures are the same scratch runs. "Constant iref" is ``make crossings``' tt case at
85 C with 10 uA into the pin, whose attenuation at 500 MHz is a listed miss (23.95 dB), and "R and
MIM" gives the cutoffs at code 15 of ss with resistors and MIM low and at code 0 of ff with them
high, another listed miss (268.4 and 223.5 MHz).

.. list-table::
   :header-rows: 1

   * - Banks
     - Noise, ss 85 C 1.62 V
     - THD, code 2, 0.85 V
     - Twice the cutoff, codes 0 and 1
     - ff 85 C, 1.8 and 1.62 V
     - Constant iref
     - R and MIM
   * - fc35646: f0 ratio 1.39 from code 6 to code 0 in every section
     - 0.802 mVrms
     - -36.82 dBc
     - 28.2 dB
     - 239.8, 236.5 MHz
     - 23.95 dB
     - 268.4, 223.5 MHz
   * - 1: section_370 at 1.47
     - 0.774
     - -36.91
     - 25.5
     - 244.6, 241.2
     - 20.85 (code 0)
     - 275.7, 217.4
   * - 2: section_370's CA steeper than its CB by 1.06, so Q370 falls toward code 0
     - 0.780
     - -36.86
     - 27.3
     - 243.4, 240.1
     - 21.9 (code 0)
     - 276.1, 218.6
   * - 3: 1.45 in sections 195 and 262, 1.52 in section_370
     - 0.786
     - -37.04
     - 25.3
     - 244.7, 241.4
     - 22.21
     - 266.4, 224.3
   * - kept: 1.50, 1.45 and 1.38, CA of section_370 steeper by 1.17, 3% more capacitance at code 6
     - 0.780
     - -36.83
     - 28.4
     - 245.5, 242.2
     - 24.88
     - 260.4, 223.7

Attempts 1 to 3 restore the noise, and the one-time trim at ff, but each takes 2 to 3 dB from the
constant-iref case, a listed miss, so they were left out. A part there trims to code 0 or 1, where
the response shape is the slow process's: less peaking near 250 MHz lowers the noise, and also the
attenuation at twice the cutoff. Lowering section 262's Q toward code 0 instead gave 0.767 mVrms
and 21.65 dB, for the same reason.

The kept sizes came from 42 random points and 38 chosen ones over five parameters (the three
sections' ratios, the share of section_370's switched capacitance on CA, and one scale of all
capacitance at code 6), each run through the same benches. In place (``blocks`` bench at slow_cold)
f0 rises from code 6 to code 0 by 1.46, 1.42 and 1.42 in sections 195, 262 and 370: section 195
widens the trim range at both ends, section_370's pole moves no faster than section 262's and stays
below twice the cutoff at codes 0 and 1, and Q370 falls toward code 0. The constant-iref case and the
one-time trim at ff, 85 C, 1.62 V now hold, and trim_drift reads -2.81% at fast_hot. The noise at ss,
85 C and 1.62 V is back near its earlier figure mostly because the part now trims to code 1 (257
MHz); held at code 2 (246 MHz) it reads 0.798 mVrms, where the fc35646 banks read 0.802 mVrms at
code 2 (250 MHz).

What the kept sizes cost: Q370 rises toward code 15, so the ring-down at code 15 falls, at slow_cold
from 47.9 to 42.9 dB and at tt from 51.8 to 46.2 dB (CI run of commit fb5a505), and at ss, 85 C and
1.62 V from 51.3 to 41.2 dB (scratch run). Every stability row still holds. The passband ripple at
slow_cold rose from 0.78 to 0.84 dB, and at ss, 85 C and 1.62 V the trimmed code 1 reads 0.92 dB. A
share of 1.14 instead of 1.17 keeps 1 dB more of ring-down, but the slow part at 85 C then trims to
code 2 and reads 0.801 mVrms.

THD at the low codes is not restored. Of the 18 sets of sizes whose THD was run, the best at code 2
and 0.85 V was -37.04 dBc (attempt 3, and 1.48, 1.48 and 1.39 with CA of section_370 steeper by
1.14), against
-37.22 dBc before the resize, whose stop band at twice the cutoff was 22.5 dB. The next note holds
what that costs a part trimmed once.

THD after the one-time trim
---------------------------

The ``thd_seeds`` row trims each seed at its corner, but a part on the tester is trimmed once, at
27 C and 1.8 V, and keeps that code. At the slow process THD worsens by about 0.4 dB with each code
step up (previous note), and a seed near the edge between two codes holds at -40 C and 1.62 V a
code one above the one that a trim there would pick. No row held that case. The ``thd_tia`` bench
now trims each seed both ways and runs the tone at 0.85, 0.90 and 0.95 V at both codes, and the
``thd_one_time_trim`` row judges the code of the one-time trim. ``make thd-seeds`` on commit
89dcd90 runs it over 130 seeds at slow_cold (section_370 extracted):

- Seeds 1 to 30, which are CI's: five hold a code one up, and the worst is seed 3 at -36.19 dBc,
  whose two trims agree. The row holds.
- Seeds 1 to 130: 21 hold a code one up and 4 a code one down. Seed 116, trimmed once to code 1
  where the corner's trim picks code 0, reads -35.92, -36.23 and -36.39 dBc at 0.85, 0.90 and
  0.95 V (-36.31 dBc at code 0 and 0.85 V); seed 129, the same codes, reads -36.02 dBc. The worst
  with the corner's trim is -36.11 dBc (seed 45).

A fourth attempt, after the three on the low codes' THD in the previous note, looked at the stages
between the sections. Scratch copies of the project with section_370 extracted, THD at slow_cold and
0.85 V without a trim (``thd_low`` bench), then the trim bench at the three corners; the design in
use reads -37.67, -37.26 and -36.82 dBc at codes 0, 1 and 2.

.. list-table::
   :header-rows: 1

   * - Change
     - THD, codes 0, 1 and 2
     - What it cost
   * - follower sinks 80 to 100 um (62.5 uA)
     - -37.24, -36.83, -36.41 dBc
     - worse at every code
   * - follower sinks 80 to 70 um
     - -38.02, -37.59, -37.15
     - slower followers: slow_cold trims to code 0 (253.5 MHz), 26.2 dB at 500 MHz at slow_cold and
       26.4 dB at fast_hot (31.8 and 29.3 before)
   * - follower sinks 80 to 60 um
     - -38.49, -38.03, -37.56
     - slow_cold at code 0 reaches only 230.3 MHz
   * - followers 360 to 450 um wide
     - -38.00, -37.58, -37.15
     - slow_cold at code 0 reaches only 235.3 MHz
   * - output buffer at 0.5 mA
     - -37.69, -37.27, -36.83
     - no gain
   * - section 195's follower at k = 2.5 instead of 1.5
     - -37.93, -37.53, -37.11
     - its gates load section 195's x: slow_cold trims to code 0, 23.9 dB at 500 MHz at fast_hot
   * - the same, section 195's fixed CA and CB refitted at slow_cold (9.78 and 16.35 um)
     - -37.88, -37.48, -37.06
     - ``signoff run``: the cutoff after the one-time trim at ff, 85 C and 1.62 V reads 239.96 MHz
       (row missed) and trim_drift -2.93%; 30 seeds -36.40 dBc at worst; 27.0 dB at 500 MHz at
       fast_hot
   * - the same, and section 262's follower at k = 2.5, its banks refitted at slow_cold
     - -37.89, -37.51, -37.11
     - ripple at slow_cold 0.99 dB, 24.7 dB at 500 MHz at fast_hot
   * - section 195's follower at k = 2.5, its fixed CA and CB refitted for the least error at
       slow_cold and fast_hot (9.77 and 16.13 um)
     - -37.84, -37.44, -37.02
     - ``signoff run``: every row that held holds (30 seeds -36.35 dBc at worst), but at slow_cold
       the ripple reads 0.95 dB (0.995 dB with ref_int high) and one of 30 seeds leaves the trim
       window, at fast_hot the part trims to code 9 and keeps 26.9 dB at 500 MHz, under the 27 dB
       stretch (29.3 dB before), and trim_drift reads -2.90%

Every change that lowers THD at the slow process's low codes either slows the followers, which
takes the trim range at the slow end, or loads section 195's x node by a share that changes with
process, so that no one set of bank sizes holds f0 and Q at both ends: the fit at slow_cold leaves
Q195 2% low at fast_hot, and the compromise leaves it 1% high at slow_cold and 1% low at fast_hot.
The best of them gains 0.2 dB and gives up held margins (the window of one seed, the stretch
attenuation at fast_hot, and the ripple margin at slow_cold from 0.16 to 0.05 dB), so none was
kept. The case stands in ``signoff/pending`` with the figure of seed 116.

CI over its CPU budget
----------------------
CI over its CPU budget
----------------------

With the THD of the 30 seeds taken at three common modes, the clean CI run of commit 921140b took
108.9 minutes of CPU time on the 8-core 2.0 GHz Intel Xeon, where the yardstick read 13.75 to 15.40
s in five runs and 21.49 s in one (median 14.35 s): about 455 yardsticks against the 430 that CI may
take. The ``thd_tia`` bench, three tones for each seed, took 26.7 of those minutes. The THD window
keeps its four periods of the tone (100 ns) but opens 50 ns after the tone starts instead of 150 ns,
which takes about 35% from each THD transient. On that run's decks, run again with both windows, THD
moved by at most 0.005 dB (up at slow_cold, 0.001 dB down at fast_hot) and the least VDS - VDSAT by
0.04 mV; the largest non-harmonic bin rose from -92 to -86 dBc at slow_cold, 50 dB under the THD
limit. The clean CI run of commit db4ab43 then took 87.5 minutes of CPU time, about 340 yardsticks
(README).
