v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -10 120 -10 {}
L 4 -120 120 120 120 {}
L 4 -120 -10 -120 120 {}
L 4 120 -10 120 120 {}
B 5 -142.5 7.5 -137.5 12.5 {name=tp dir=inout}
L 4 -140 10 -120 10 {}
T {tp} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=tn dir=inout}
L 4 -140 30 -120 30 {}
T {tn} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=gate dir=inout}
L 4 -140 50 -120 50 {}
T {gate} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=line dir=inout}
L 4 -140 70 -120 70 {}
T {line} -115 64 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=vss dir=inout}
L 4 -140 90 -120 90 {}
T {vss} -115 84 0 0 0.2 0.2 {}
T {@symname} -60 125 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.25 0.25 {}
