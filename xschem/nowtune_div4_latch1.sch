v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -460 -560 0 0 0.3 0.3 {}
T {nowtune_div4_latch1.sch : CML latch of the first divide-by-2} -460 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -460 -500 0 0 0.3 0.3 {}
C {ipin.sym} -480 -100 0 0 {name=p0 lab=dp}
C {ipin.sym} 0 -100 0 1 {name=p1 lab=dn}
C {ipin.sym} -480 60 0 0 {name=p2 lab=cp}
C {ipin.sym} 560 60 0 1 {name=p3 lab=cn}
C {ipin.sym} -480 200 0 0 {name=p4 lab=vbn}
C {opin.sym} 560 -280 0 0 {name=p5 lab=qp}
C {opin.sym} 560 -240 0 0 {name=p6 lab=qn}
C {iopin.sym} -480 -440 0 1 {name=p7 lab=vdd}
C {iopin.sym} -480 300 0 1 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} -300 -370 0 1 {name=R2
w=1e-6
l=8.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 320 -370 0 0 {name=R1
w=1e-6
l=8.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -100 0 0 {name=MD1
l=0.18u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -100 0 1 {name=MD2
l=0.18u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 1 {name=ML1
l=0.18u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=ML2
l=0.18u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MC1
l=0.18u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 1 {name=MC2
l=0.18u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10 200 0 0 {name=MT
l=0.5u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} -180 -30 0 0 {name=l1 lab=track}
C {lab_wire.sym} 240 -30 0 0 {name=l2 lab=hold}
C {lab_wire.sym} 30 130 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -300 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -60 -100 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 160 -100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 240 60 0 0 {name=l9 lab=vss}
T {as R1} -280 -390 0 0 0.2 0.2 {}
T {2.3 kohm, 460 mV swing
at 200 uA} 470 -390 0 0 0.2 0.2 {}
T {low VGS leaves the
clock pair its VDS} -470 -70 0 0 0.2 0.2 {}
T {as MD1} -30 -70 0 0 0.2 0.2 {}
T {weak inversion, gm R
above 1.5 at ff_hot} 20 -40 0 0 0.2 0.2 {}
T {as ML1} 430 -110 0 0 0.2 0.2 {}
T {8.3 uA/um balanced,
steers on 150 mV} -470 80 0 0 0.2 0.2 {}
T {as MC1} 320 80 0 0 0.2 0.2 {}
T {4 units of the
50 uA reference} 130 190 0 0 0.2 0.2 {}
N -480 -440 -300 -440 {}
N -300 -440 320 -440 {}
N -300 -400 -300 -440 {}
N 320 -400 320 -440 {}
N -480 -100 -340 -100 {}
N -20 -100 0 -100 {}
N 200 -100 200 -170 {}
N 200 -170 320 -170 {}
N 280 -100 280 -200 {}
N 280 -200 160 -200 {}
N -300 -340 -300 -240 {}
N -300 -240 -300 -130 {}
N 160 -240 160 -200 {}
N 160 -200 160 -130 {}
N -60 -280 -60 -130 {}
N 320 -340 320 -280 {}
N 320 -280 320 -170 {}
N 320 -170 320 -130 {}
N -300 -240 160 -240 {}
N 160 -240 560 -240 {}
N -60 -280 320 -280 {}
N 320 -280 560 -280 {}
N -300 -70 -300 -30 {}
N -60 -70 -60 -30 {}
N -300 -30 -180 -30 {}
N -180 -30 -60 -30 {}
N -180 -30 -180 30 {}
N 160 -70 160 -30 {}
N 320 -70 320 -30 {}
N 160 -30 240 -30 {}
N 240 -30 320 -30 {}
N 240 -30 240 30 {}
N -480 60 -220 60 {}
N 280 60 560 60 {}
N -180 90 -180 130 {}
N 240 90 240 130 {}
N -180 130 30 130 {}
N 30 130 240 130 {}
N 30 130 30 170 {}
N -480 200 -10 200 {}
N 30 200 40 200 {}
N 40 200 40 230 {}
N 40 230 30 230 {}
N 30 230 30 300 {}
N -480 300 30 300 {}
