v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
T {nowtune_div4_latch1.sch : CML latch of the first divide-by-2} -400 -470 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -440 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=dp}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=dn}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=cp}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=cn}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 0 0 0 {name=p5 lab=qp}
C {opin.sym} -300 40 0 0 {name=p6 lab=qn}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p8 lab=vss}
T {load} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1
w=1e-6
l=8.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=qp}
T {2.3 kohm, 460 mV swing at 200 uA} 80 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2
w=1e-6
l=8.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -270 0 1 {name=l4 lab=qn}
T {track pair} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MD1
l=0.18u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=qn}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=track}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {low VGS leaves the clock pair its VDS} 80 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MD2
l=0.18u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 220 -130 0 1 {name=l10 lab=qp}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=track}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=vss}
T {hold pair} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=ML1
l=0.18u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l13 lab=qp}
C {lab_pin.sym} 420 -130 0 1 {name=l14 lab=qn}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=vss}
T {weak inversion, gm R above 1.5 at ff_hot} 480 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=ML2
l=0.18u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=qn}
C {lab_pin.sym} 620 -130 0 1 {name=l18 lab=qp}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vss}
T {clock pair} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MC1
l=0.18u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=cp}
C {lab_pin.sym} 20 70 0 1 {name=l22 lab=track}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=vss}
T {8.3 uA/um balanced, steers on 150 mV} 80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MC2
l=0.18u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l25 lab=cn}
C {lab_pin.sym} 220 70 0 1 {name=l26 lab=hold}
C {lab_pin.sym} 220 130 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 220 100 0 1 {name=l28 lab=vss}
T {tail} 0 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MT
l=0.5u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vss}
T {4 units of the 50 uA reference} 80 270 0 0 0.2 0.2 {}
