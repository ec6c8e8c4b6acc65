v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} -55 -85 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias dir=in}
L 4 -80 -40 -60 -40 {}
T {ibias} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
L 4 -80 -20 -60 -20 {}
T {en} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbn dir=out}
L 4 60 -40 80 -40 {}
T {vbn} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vrep dir=out}
L 4 60 -20 80 -20 {}
T {vrep} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=ok dir=out}
L 4 60 0 80 0 {}
T {ok} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vdd} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
