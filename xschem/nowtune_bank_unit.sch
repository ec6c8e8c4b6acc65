v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -340 -260 0 0 0.3 0.3 {}
T {nowtune_bank_unit.sch : switched MIM unit of the capacitor bank} -340 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -340 -200 0 0 0.3 0.3 {}
C {iopin.sym} -320 0 0 1 {name=p0 lab=tp}
C {iopin.sym} 320 0 0 0 {name=p1 lab=tn}
C {iopin.sym} -320 -100 0 1 {name=p2 lab=gate}
C {iopin.sym} -320 160 0 1 {name=p3 lab=line}
C {iopin.sym} 40 100 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 1 0 {name=CTOP
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 3 1 {name=CBOT
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 3 1 {name=MSWITCH
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -100 60 0 1 {name=RBIAS_P
w=0.5u
l=34u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 100 60 0 0 {name=RBIAS_N
w=0.5u
l=34u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_wire.sym} -100 0 0 0 {name=l1 lab=sp}
C {lab_wire.sym} 100 0 0 1 {name=l2 lab=sn}
T {unit: 43 fF differential with its twin;
bottom plate on tp} -290 -60 0 0 0.2 0.2 {}
T {bottom plate on tn} 160 -60 0 0 0.2 0.2 {}
T {switch: MSB Q over 40 at 1.6 GHz} 20 -135 0 0 0.2 0.2 {}
T {off bias feed: loss under
0.3 mS at code 0} -400 105 0 0 0.2 0.2 {}
T {off bias feed} 240 105 0 0 0.2 0.2 {}
N -320 0 -230 0 {}
N -170 0 -100 0 {}
N -100 0 -30 0 {}
N -100 0 -100 30 {}
N 30 0 100 0 {}
N 100 0 170 0 {}
N 100 0 100 30 {}
N 230 0 320 0 {}
N -320 -100 0 -100 {}
N 0 -100 0 -40 {}
N 0 0 0 100 {}
N 0 100 40 100 {}
N -100 90 -100 160 {}
N 100 90 100 160 {}
N -320 160 -100 160 {}
N -100 160 100 160 {}
