v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC, three RD units in series (1.22 kOhm / k)
I*RC about 0.29 V at tt, set by THD} 460 -820 0 0 0.3 0.3 {}
T {M2 in isolated p-wells, body at source
2.4 uA/um for a low VGS at fast_hot} 460 -585 0 0 0.3 0.3 {}
T {RD, one unit, I*RD about 0.10 V} 460 -465 0 0 0.3 0.3 {}
T {M1, lvt for headroom, 1.5 uA/um
narrower M1 gave less distortion in the chain} 460 -365 0 0 0.3 0.3 {}
T {RS, four units and two in parallel between the sources
2 RS = 1.83 kOhm / k, GM*RC near 1.07} 460 -275 0 0 0.3 0.3 {}
T {Tails, 25.9 k times the 17 um bias diode, in 20 um fingers
0.55 uA/um for a low VDSAT at slow_cold} 460 -165 0 0 0.3 0.3 {}
T {MOSFET junction areas are the values the sizes were tuned with. nrd and nrs
are set to the model default 0.14/W, because the symbol default 0.29/W lowers
the DC gain by 0.2 %.} 60 340 0 0 0.25 0.25 {}
T {k scales every width, the resistors' too, so each section keeps its densities and k = 1.5
gives 1.5 times the current at two thirds of the resistance. The default is the drawn section's.} 60 250 0 0 0.25 0.25 {}
T {Resistors are netlisted without m. An m on the call makes ngspice replace the
model's m=0.5 on its end capacitors, which doubles the poly capacitance to substrate.} 60 430 0 0 0.25 0.25 {}
N -380 -940 -300 -940 {}
N -300 -940 300 -940 {}
N -300 -940 -300 -910 {}
N 300 -940 300 -910 {}
N -280 -880 -260 -880 {}
N 260 -880 280 -880 {}
N -280 -780 -260 -780 {}
N 260 -780 280 -780 {}
N -280 -680 -260 -680 {}
N 260 -680 280 -680 {}
N -260 -900 -260 -880 {}
N 260 -900 260 -880 {}
N -260 -880 -260 -780 {}
N 260 -880 260 -780 {}
N -260 -780 -260 -680 {}
N 260 -780 260 -680 {}
N -300 -850 -300 -830 {}
N 300 -850 300 -830 {}
N -300 -830 -300 -810 {}
N 300 -830 300 -810 {}
N -300 -750 -300 -730 {}
N 300 -750 300 -730 {}
N -300 -730 -300 -710 {}
N 300 -730 300 -710 {}
N -300 -650 -300 -630 {}
N 300 -650 300 -630 {}
N -300 -630 -300 -610 {}
N 300 -630 300 -610 {}
N -300 -610 -300 -590 {}
N 300 -610 300 -590 {}
N -380 -630 -300 -630 {}
N 300 -630 380 -630 {}
N -300 -610 -180 -610 {}
N 180 -610 300 -610 {}
N -260 -560 -180 -560 {}
N 180 -560 260 -560 {}
N -180 -560 180 -610 {}
N -180 -610 180 -560 {}
N -400 -560 -300 -560 {}
N 300 -560 400 -560 {}
N -300 -530 -300 -480 {}
N 300 -530 300 -480 {}
N -300 -420 -300 -400 {}
N 300 -420 300 -400 {}
N -300 -400 -300 -370 {}
N 300 -400 300 -370 {}
N -380 -400 -300 -400 {}
N 300 -400 380 -400 {}
N -380 -340 -340 -340 {}
N 340 -340 380 -340 {}
N -300 -340 -200 -340 {}
N 200 -340 300 -340 {}
N -300 -310 -300 -250 {}
N 300 -310 300 -250 {}
N -300 -250 -300 -170 {}
N 300 -250 300 -170 {}
N -300 -250 -210 -250 {}
N -180 -290 -180 -270 {}
N -60 -290 -60 -270 {}
N 60 -290 60 -270 {}
N 180 -290 180 -270 {}
N -150 -250 -120 -250 {}
N -120 -250 -90 -250 {}
N -30 -250 0 -250 {}
N 0 -250 30 -250 {}
N 90 -250 120 -250 {}
N 120 -250 150 -250 {}
N -180 -290 -60 -290 {}
N -60 -290 0 -290 {}
N 0 -290 60 -290 {}
N 60 -290 180 -290 {}
N -260 -140 0 -140 {}
N 0 -140 260 -140 {}
N 0 -140 0 -120 {}
N -400 -140 -300 -140 {}
N 300 -140 400 -140 {}
N -300 -110 -300 -60 {}
N 300 -110 300 -60 {}
N -380 -60 -300 -60 {}
N -300 -60 300 -60 {}
C {devices/ipin.sym} -380 -340 0 0 {name=p1
lab=inp}
C {devices/ipin.sym} 380 -340 0 1 {name=p2
lab=inn}
C {devices/opin.sym} 380 -630 0 0 {name=p3
lab=outp}
C {devices/opin.sym} -380 -630 0 1 {name=p4
lab=outn}
C {devices/iopin.sym} -380 -400 0 1 {name=p5
lab=vcp}
C {devices/iopin.sym} 380 -400 0 0 {name=p6
lab=vcn}
C {devices/ipin.sym} 0 -120 3 0 {name=p7
lab=vbn}
C {devices/iopin.sym} -380 -940 0 1 {name=p8
lab=vdd}
C {devices/iopin.sym} -380 -60 0 1 {name=p9
lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -880 2 0 {name=rcp1
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 300 -880 2 1 {name=rcn1
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} -300 -780 2 0 {name=rcp2
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 300 -780 2 1 {name=rcn2
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} -300 -680 2 0 {name=rcp3
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 300 -680 2 1 {name=rcn3
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {devices/lab_pin.sym} -260 -900 0 1 {name=l1
lab=vss}
C {devices/lab_pin.sym} 260 -900 0 0 {name=l2
lab=vss}
C {devices/lab_pin.sym} -300 -830 0 0 {name=l3
lab=rp1}
C {devices/lab_pin.sym} 300 -830 0 1 {name=l4
lab=rn1}
C {devices/lab_pin.sym} -300 -730 0 0 {name=l5
lab=rp2}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l6
lab=rn2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 -560 0 1 {name=m2p
L=0.15
W="'100*k'"
nf="'20*k'"
mult=1
ad="'15*k'"
as="'15*k'"
pd="'120*k'"
ps="'120*k'"
nrd="'0.14 / W'"
nrs="'0.14 / W'"
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -560 0 0 {name=m2n
L=0.15
W="'100*k'"
nf="'20*k'"
mult=1
ad="'15*k'"
as="'15*k'"
pd="'120*k'"
ps="'120*k'"
nrd="'0.14 / W'"
nrs="'0.14 / W'"
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/iopin.sym} -400 -560 0 1 {name=p10
lab=ep}
C {devices/iopin.sym} 400 -560 0 0 {name=p11
lab=en}
C {devices/lab_pin.sym} -300 -480 0 1 {name=l9
lab=ep}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l10
lab=en}
C {sky130_fd_pr/res_high_po.sym} -300 -450 0 1 {name=rdp
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 300 -450 0 0 {name=rdn
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l11
lab=vss}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l12
lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -340 0 0 {name=m1p
L=0.15
W="'160*k'"
nf="'32*k'"
mult=1
ad="'24*k'"
as="'24*k'"
pd="'193*k'"
ps="'193*k'"
nrd="'0.14 / W'"
nrs="'0.14 / W'"
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -340 0 1 {name=m1n
L=0.15
W="'160*k'"
nf="'32*k'"
mult=1
ad="'24*k'"
as="'24*k'"
pd="'193*k'"
ps="'193*k'"
nrd="'0.14 / W'"
nrs="'0.14 / W'"
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -200 -340 0 1 {name=l13
lab=vss}
C {devices/lab_pin.sym} 200 -340 0 0 {name=l14
lab=vss}
C {devices/iopin.sym} -300 -250 0 1 {name=p12
lab=sp}
C {devices/iopin.sym} 300 -250 0 0 {name=p13
lab=sn}
C {sky130_fd_pr/res_high_po.sym} -180 -250 1 0 {name=rs1
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} -60 -250 1 0 {name=rs2
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 60 -250 1 0 {name=rs3
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {sky130_fd_pr/res_high_po.sym} 180 -250 1 0 {name=rs4
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
C {devices/lab_pin.sym} -120 -250 3 0 {name=l17
lab=s1}
C {devices/lab_pin.sym} 0 -250 3 0 {name=l18
lab=s2}
C {devices/lab_pin.sym} 120 -250 3 0 {name=l19
lab=s3}
C {devices/lab_pin.sym} 0 -290 1 0 {name=l20
lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -280 -140 0 1 {name=tp
L=0.5
W="'440*k'"
nf="'22*k'"
mult=1
ad="'64*k'"
as="'64*k'"
pd="'447*k'"
ps="'447*k'"
nrd="'0.14 / W'"
nrs="'0.14 / W'"
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -140 0 0 {name=tn
L=0.5
W="'440*k'"
nf="'22*k'"
mult=1
ad="'64*k'"
as="'64*k'"
pd="'447*k'"
ps="'447*k'"
nrd="'0.14 / W'"
nrs="'0.14 / W'"
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -400 -140 0 0 {name=l21
lab=vss}
C {devices/lab_pin.sym} 400 -140 0 1 {name=l22
lab=vss}
C {devices/lab_pin.sym} 700 270 0 0 {name=l40
lab=vss}
C {devices/lab_pin.sym} 210 -250 3 0 {name=l40
lab=s4}
C {sky130_fd_pr/res_high_po.sym} -120 30 1 0 {name=rs5a
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
N -120 10 -120 -10 {}
C {devices/lab_pin.sym} -150 30 0 0 {name=l41
lab=s4}
C {devices/lab_pin.sym} -90 30 0 1 {name=l42
lab=sn}
C {sky130_fd_pr/res_high_po.sym} 0 30 1 0 {name=rs5b
W="'2.85*k'"
L=2.55
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L"}
N 0 10 0 -10 {}
C {devices/lab_pin.sym} -30 30 0 0 {name=l43
lab=s4}
C {devices/lab_pin.sym} 30 30 0 1 {name=l44
lab=sn}
N -120 -10 0 -10 {}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l47
lab=vss}
T {RS, last part: two units in parallel from s4 to sn} 200 25 0 0 0.3 0.3 {}
