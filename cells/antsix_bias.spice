* antsix_bias: reference diode for every tail and sink, with power-down and the reference select
.subckt antsix_bias iref vbn pd ref_int vdd vss

* mode logic
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xonp1 onb ref_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonp2 onb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonn1 onb ref_int onm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonn2 onm pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonip on onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonin on onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinp1 pinm ref_int vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpinp2 pinon pd pinm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpinn1 pinon ref_int vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinn2 pinon pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinip pinoff pinon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinin pinoff pinon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* iref pin: to the diode while selected and awake, shunted otherwise
* The shunt keeps a chip reference in compliance and off vbn while the macro does not use it.
* lvt, so that it conducts at vd's level at slow_cold and the pin stays near vd
xpinsw iref pinon vd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xshunt iref pinoff vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* internal reference
xiref vd busy on onb vdd vss antsix_iref

* diode, L 0.5 um, one 17 um finger near the 20 um fingers of every tail and sink
* 17 um at 10 uA gives the tails and sinks the currents that the rows were closed with.
xmd vd vd vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.5 nf=1 ad=4.93 as=4.93 pd=34.6 ps=34.6

* power-down pulls both ends of the line to vss
xoffd vd pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffb line pd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2

* wake-up latch, set by pd and cleared once the line carries the diode's voltage
xwkp1 wakem done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwkp2 wake wakeb wakem vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwkn1 wake done vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwkn2 wake wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwbp1 wakebm pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwbp2 wakeb wake wakebm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwbn1 wakeb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwbn2 wakeb wake vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boost while waking, held while antsix_iref is still starting so that vd is its settled value
xhdp1 holdb ref_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdp2 holdb busy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdn1 holdb ref_int holdm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdn2 holdm busy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdip hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdin hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenp1 enm1 wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xenp2 enm2 pd enm1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xenp3 boost hold enm2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xenn1 boost wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenn2 boost pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenn3 boost hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenip boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenin boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* line opened from the diode from pd until the boost ends, so that vd settles alone on its small
* node, and held at vss while antsix_iref starts so that the boost starts from there
* The latch drives the link, because a gate of boost and hold would close it for a moment as hold
* falls and empty vd into the line.
* An lvt nfet, because at slow_cold a pfet at vd does not conduct and a standard nfet sits near its
* threshold, which left the line on hundreds of kOhm and slowed its recovery after a step.
xlink vd wakeb line vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xholdb line hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2

* comparison of the line against the diode
* MC copies the diode current at vd and MR at the line, 4/34 of its W/L each (1.2 uA at 10 uA).
* The pfet mirror is short so that it settles within 30 ns of vd.
xmc cmp vd cms vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmce cms boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpoff cmp boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpm rep cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr rep line vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrepoff rep boostb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* shortfall of the line's current, amplified 100 times into the line
* The boost falls to zero as the line reaches vd, so it cannot overshoot by more than the loop's delay.
xmx rep rep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmy boostg rep vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmz boostg boostg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzoff boostg boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbst line boostg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3

* end of the boost, once the line's copy carries nine tenths of MC's current
* det is charged high in power-down, so that after pd only the line's own current can pull it
* down, and held low once the latch is clear, so that the latch has one state while running and an
* operating point cannot land between its two. Off, every node of the comparison is held at a rail
* and nothing in it carries current. A floating source of MR2, kicked below vss by the line's fall,
* once turned MR2 on as the boost began.
xmtenth det cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmr2 det sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsensen line boost sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensep line boostb sense vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenseoff sense boostb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeton det pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetoff det wakeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdtp done det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtn done det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* distribution line to the three sections and both buffers
rwire line vbn 20
cwire vbn vss 60f
.ends antsix_bias
