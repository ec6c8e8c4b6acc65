v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowtune_pair.sch : PMOS cross-coupled pair, two-leg tail and bias} -600 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -450 0 1 {name=p0 lab=vdd}
C {iopin.sym} -600 600 0 1 {name=p1 lab=vss}
C {iopin.sym} 920 -50 0 0 {name=p2 lab=tp}
C {iopin.sym} 1080 -50 0 0 {name=p3 lab=tn}
C {iopin.sym} 990 60 0 0 {name=p4 lab=ct}
C {iopin.sym} -600 60 0 1 {name=p5 lab=ibias}
C {iopin.sym} -600 -70 0 1 {name=p6 lab=en1}
C {iopin.sym} -600 -250 0 1 {name=p7 lab=en0}
C {iopin.sym} 460 310 0 0 {name=p8 lab=ibuf}
C {iopin.sym} 610 310 0 0 {name=p9 lab=idiv}
C {iopin.sym} 760 310 0 0 {name=p10 lab=ivar}
C {iopin.sym} 810 470 0 0 {name=p11 lab=iref}
N -600 -450 -440 -450 {}
N -440 -450 920 -450 {}
N 920 -450 1080 -450 {}
N -600 600 900 600 {}
N 900 600 1080 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -300 0 0 {name=MINV0_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -200 0 0 {name=MINV0_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -480 -300 -500 -300 {}
N -500 -300 -500 -250 {}
N -500 -250 -500 -200 {}
N -500 -200 -480 -200 {}
N -600 -250 -500 -250 {}
N -440 -270 -440 -250 {}
N -440 -250 -440 -230 {}
N -440 -250 -420 -250 {}
C {lab_pin.sym} -420 -250 0 1 {name=l1 lab=en0_b}
N -440 -330 -440 -450 {}
C {lab_pin.sym} -440 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -440 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -440 -200 0 1 {name=l4 lab=vss}
T {enable inverter} -400 -310 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -120 0 0 {name=MINV1_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -20 0 0 {name=MINV1_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -480 -120 -500 -120 {}
N -500 -120 -500 -70 {}
N -500 -70 -500 -20 {}
N -500 -20 -480 -20 {}
N -600 -70 -500 -70 {}
N -440 -90 -440 -70 {}
N -440 -70 -440 -50 {}
N -440 -70 -420 -70 {}
C {lab_pin.sym} -420 -70 0 1 {name=l5 lab=en1_b}
C {lab_pin.sym} -440 -150 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -440 -120 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -440 10 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -440 -20 0 1 {name=l9 lab=vss}
T {enable inverter} -400 -130 0 0 0.18 0.18 {layer=4}
N -600 60 -260 60 {}
N -260 60 -120 60 {}
N -120 60 -60 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 160 0 0 {name=MDIODE
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -260 60 -260 100 {}
N -260 100 -260 130 {}
N -300 160 -320 160 {}
N -320 160 -320 100 {}
N -320 100 -260 100 {}
C {lab_pin.sym} -260 190 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -260 160 0 1 {name=l11 lab=vss}
T {bias diode: one 2u finger for 50 uA} -380 220 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 160 0 0 {name=MPASS_LOW_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 160 0 1 {name=MPASS_LOW_P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -120 60 -120 130 {}
N -60 60 -60 130 {}
C {lab_pin.sym} -160 160 0 0 {name=l12 lab=en0}
C {lab_pin.sym} -20 160 0 1 {name=l13 lab=en0_b}
C {lab_pin.sym} -120 160 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -60 160 0 0 {name=l15 lab=vdd}
N -120 190 -120 240 {}
N -60 190 -60 240 {}
T {gate switch: passes the diode voltage} -200 20 0 0 0.18 0.18 {layer=4}
N -120 240 -60 240 {}
N -60 240 20 240 {}
N 20 240 140 240 {}
N 140 240 200 240 {}
N 200 240 360 240 {}
N 360 240 510 240 {}
N 510 240 660 240 {}
N 660 240 680 240 {}
N 680 240 860 240 {}
C {lab_wire.sym} 300 240 0 0 {name=l90 lab=gate_low}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MOFF_LOW
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 240 20 310 {}
C {lab_pin.sym} -20 340 0 0 {name=l16 lab=en0_b}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l18 lab=vss}
T {holds the leg off} -40 400 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 340 0 0 {name=MPASS_HIGH_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 340 0 1 {name=MPASS_HIGH_P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 140 240 140 310 {}
N 200 240 200 310 {}
C {lab_pin.sym} 100 340 0 0 {name=l19 lab=en1}
C {lab_pin.sym} 240 340 0 1 {name=l20 lab=en1_b}
C {lab_pin.sym} 140 340 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 200 340 0 0 {name=l22 lab=vdd}
N 140 370 140 420 {}
N 200 370 200 420 {}
T {chained after en0: en 10 stays off} 100 450 0 0 0.18 0.18 {layer=4}
N 140 420 200 420 {}
N 200 420 300 420 {}
N 300 420 1040 420 {}
N 1040 420 1040 340 {}
C {lab_wire.sym} 700 420 0 0 {name=l91 lab=gate_high}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 500 0 0 {name=MOFF_HIGH
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 300 420 300 470 {}
C {lab_pin.sym} 260 500 0 0 {name=l23 lab=en1_b}
C {lab_pin.sym} 300 530 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 300 500 0 1 {name=l25 lab=vss}
T {holds the leg off} 340 520 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 340 0 0 {name=MSINK_BUF
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 360 240 360 340 {}
N 400 310 460 310 {}
C {lab_pin.sym} 400 370 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 400 340 0 1 {name=l27 lab=vss}
T {buffer bias sink: 1:1, on with en0} 340 380 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 340 0 0 {name=MSINK_DIV
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 510 240 510 340 {}
N 550 310 610 310 {}
C {lab_pin.sym} 550 370 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 550 340 0 1 {name=l29 lab=vss}
T {prescaler bias sink: 1:1, on with en0} 490 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 340 0 0 {name=MSINK_VAR
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 660 240 660 340 {}
N 700 310 760 310 {}
C {lab_pin.sym} 700 370 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 700 340 0 1 {name=l31 lab=vss}
T {varactor bias sink: half width, 25 uA} 640 380 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 500 0 0 {name=MSINK_REF
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 710 500 680 500 {}
N 680 500 680 240 {}
N 750 470 810 470 {}
C {lab_pin.sym} 750 530 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 750 500 0 1 {name=l35 lab=vss}
T {bank line reference sink: half width, 25 uA} 690 550 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=MTAIL_LOW
l=0.5u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 340 0 0 {name=MTAIL_HIGH
l=0.5u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 860 240 860 340 {}
N 900 370 900 600 {}
N 1080 370 1080 600 {}
C {lab_pin.sym} 900 340 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1080 340 0 1 {name=l33 lab=vss}
N 900 310 900 100 {}
N 900 100 990 100 {}
N 990 100 1080 100 {}
N 1080 100 1080 310 {}
N 990 100 990 60 {}
T {tail leg en0: 48 fingers, 2.4 mA} 1120 300 0 0 0.18 0.18 {layer=4}
T {tail leg en1: 24 fingers, 1.2 mA} 1120 360 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -200 0 1 {name=MCROSS_P
l=0.13u
w=560u
ng=280
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 0 {name=MCROSS_N
l=0.13u
w=560u
ng=280
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 920 -230 920 -450 {}
N 1080 -230 1080 -450 {}
N 920 -200 910 -200 {}
N 910 -200 910 -230 {}
N 910 -230 920 -230 {}
N 1080 -200 1090 -200 {}
N 1090 -200 1090 -230 {}
N 1090 -230 1080 -230 {}
N 920 -170 920 -110 {}
N 920 -110 920 -50 {}
N 1080 -170 1080 -110 {}
N 1080 -110 1080 -50 {}
N 960 -200 1080 -110 {}
N 1040 -200 920 -110 {}
T {cross pair: gm/2 2.5x tank loss at code 63, ss_cold, en 01} 1120 -220 0 0 0.18 0.18 {layer=4}
