v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=tp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=tn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=gate}
C {iopin.sym} -400 120 0 0 {name=p3 lab=line}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CTOP
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=sp}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=tp}
T {unit: 43 fF differential with its twin; bottom plate on tp} 60 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CBOT
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l2 lab=sn}
C {lab_pin.sym} 500 30 0 0 {name=l3 lab=tn}
T {bottom plate on tn} 560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSWITCH
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l4 lab=sp}
C {lab_pin.sym} 980 0 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 1020 30 0 1 {name=l6 lab=sn}
C {lab_pin.sym} 1020 0 0 1 {name=l7 lab=vss}
T {switch: MSB Q over 40 at 1.6 GHz} 1060 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=RBIAS_P
w=0.5u
l=34u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l8 lab=sp}
C {lab_pin.sym} 1500 30 0 0 {name=l9 lab=line}
T {off bias feed: loss under 0.3 mS at code 0} 1560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=RBIAS_N
w=0.5u
l=34u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l10 lab=sn}
C {lab_pin.sym} 2000 30 0 0 {name=l11 lab=line}
T {off bias feed} 2060 40 0 0 0.18 0.18 {layer=4}
