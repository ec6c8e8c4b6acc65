v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 90 60 90 {}
L 4 -60 -50 -60 90 {}
L 4 60 -50 60 90 {}
T {@symname} -55 95 0 0 0.2 0.2 {}
T {@name} -55 -75 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
L 4 -80 -30 -60 -30 {}
T {inp} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inn dir=in}
L 4 -80 -10 -60 -10 {}
T {inn} -55 -16 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
L 4 60 -30 80 -30 {}
T {outp} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=outn dir=out}
L 4 60 -10 80 -10 {}
T {outn} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
L 4 60 10 80 10 {}
T {vdd} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 60 30 80 30 {}
T {vss} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=ibias dir=inout}
L 4 60 50 80 50 {}
T {ibias} 55 44 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=en0 dir=in}
L 4 60 70 80 70 {}
T {en0} 55 64 0 1 0.2 0.2 {}
