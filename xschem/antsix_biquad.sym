v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k=@k"
template="name=x1 k=1.5"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 140 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=outp dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vcp dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=vcn dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=ep dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=en dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=sp dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=sn dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vbn dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -80 -10 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {inp} -95 -67 0 0 0.2 0.2 {}
T {inn} -95 -47 0 0 0.2 0.2 {}
T {vbn} -95 53 0 0 0.2 0.2 {}
T {sp} -95 73 0 0 0.2 0.2 {}
T {sn} -95 93 0 0 0.2 0.2 {}
T {outp} 95 -67 0 1 0.2 0.2 {}
T {outn} 95 -47 0 1 0.2 0.2 {}
T {vcp} 95 33 0 1 0.2 0.2 {}
T {vcn} 95 53 0 1 0.2 0.2 {}
T {ep} 95 73 0 1 0.2 0.2 {}
T {en} 95 93 0 1 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 103 0 0 0.2 0.2 {}
