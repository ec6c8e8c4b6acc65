v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -900 -560 0 0 0.3 0.3 {}
T {nowtune_div4_cmos.sch : CML to CMOS converter with output gate} -900 -530 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -900 -500 0 0 0.3 0.3 {}
C {ipin.sym} -640 -100 0 0 {name=p0 lab=inp}
C {ipin.sym} 640 -100 0 1 {name=p1 lab=inn}
C {ipin.sym} -80 40 0 0 {name=p2 lab=vbn}
C {ipin.sym} 840 40 0 0 {name=p3 lab=ok}
C {ipin.sym} 840 140 0 0 {name=p4 lab=en}
C {opin.sym} 1720 -60 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -420 0 1 {name=p6 lab=vdd}
C {iopin.sym} -900 280 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -300 0 1 {name=MUA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -300 0 0 {name=MLA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 1 {name=MLB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=MUB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPARKA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -440 -300 0 0 {name=l1 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -300 0 0 {name=MPARKA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -260 -300 0 0 {name=l2 lab=ok}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -300 0 1 {name=MPARKB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 260 -300 0 1 {name=l3 lab=ok}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 1 {name=MPARKB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 -300 0 1 {name=l4 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -100 0 0 {name=MIA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 1 {name=MIB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MT
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -560 -100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 560 -100 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 100 0 1 {name=MMID
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=MPG1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPG2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MPG3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -60 0 0 {name=MNG1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 40 0 0 {name=MNG2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 140 0 0 {name=MNG3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 -300 0 0 {name=l7 lab=ok}
C {lab_pin.sym} 1240 -300 0 0 {name=l8 lab=en}
C {lab_wire.sym} 940 -10 0 0 {name=l9 lab=n1}
C {lab_wire.sym} 940 90 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 940 -60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 940 40 0 1 {name=l12 lab=vss}
C {lab_wire.sym} -560 -220 0 0 {name=l13 lab=da}
C {lab_wire.sym} 560 -220 0 1 {name=l14 lab=db}
C {lab_wire.sym} 0 -30 0 0 {name=l15 lab=tail}
C {lab_wire.sym} -760 40 0 0 {name=l16 lab=mid}
C {lab_wire.sym} 760 -60 0 1 {name=l17 lab=x}
C {lab_wire.sym} 1120 -220 0 0 {name=l18 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 0 {name=MPO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 140 0 0 {name=MNO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {1:1 copies} -890 -380 0 0 0.2 0.2 {}
T {as MUA} 800 -380 0 0 0.2 0.2 {}
T {diode, low VSG
keeps the pair
in steering} -520 -400 0 0 0.2 0.2 {}
T {as MLA} 470 -380 0 0 0.2 0.2 {}
T {park the mirrors when off; a floating
mirror gate leaks 0.5 uA hot} -420 -400 0 0 0.2 0.2 {}
T {as MPARKA1} 140 -380 0 0 0.2 0.2 {}
T {steers 50 uA fully on
the 460 mV swing} -520 -70 0 0 0.2 0.2 {}
T {as MIA} 410 -50 0 0 0.2 0.2 {}
T {one unit, 50 uA} 40 70 0 0 0.2 0.2 {}
T {diode of MDN, 1:1} -800 160 0 0 0.2 0.2 {}
T {pull-down of the
rail-to-rail node} 570 130 0 0 0.2 0.2 {}
T {NAND3 pull-ups, rise
matched to the stack} 1000 -380 0 0 0.2 0.2 {}
T {stack of three, forces
fdiv low when off} 1060 30 0 0 0.2 0.2 {}
T {drives the counter input} 1580 -380 0 0 0.2 0.2 {}
T {inverter pull-down} 1600 170 0 0 0.2 0.2 {}
N -760 -300 -770 -300 {}
N -770 -300 -770 -330 {}
N -770 -330 -760 -330 {}
N -760 -330 -760 -420 {}
N -560 -300 -550 -300 {}
N -550 -300 -550 -330 {}
N -550 -330 -560 -330 {}
N -560 -330 -560 -420 {}
N 560 -300 550 -300 {}
N 550 -300 550 -330 {}
N 550 -330 560 -330 {}
N 560 -330 560 -420 {}
N 760 -300 770 -300 {}
N 770 -300 770 -330 {}
N 770 -330 760 -330 {}
N 760 -330 760 -420 {}
N -720 -300 -660 -300 {}
N -660 -300 -600 -300 {}
N 600 -300 660 -300 {}
N 660 -300 720 -300 {}
N -660 -300 -660 -220 {}
N 660 -300 660 -220 {}
N -380 -300 -370 -300 {}
N -370 -300 -370 -330 {}
N -370 -330 -380 -330 {}
N -380 -330 -380 -420 {}
N -420 -300 -440 -300 {}
N -380 -270 -380 -220 {}
N -200 -300 -190 -300 {}
N -190 -300 -190 -330 {}
N -190 -330 -200 -330 {}
N -200 -330 -200 -420 {}
N -240 -300 -260 -300 {}
N -200 -270 -200 -220 {}
N 200 -300 190 -300 {}
N 190 -300 190 -330 {}
N 190 -330 200 -330 {}
N 200 -330 200 -420 {}
N 240 -300 260 -300 {}
N 200 -270 200 -220 {}
N 380 -300 370 -300 {}
N 370 -300 370 -330 {}
N 370 -330 380 -330 {}
N 380 -330 380 -420 {}
N 420 -300 440 -300 {}
N 380 -270 380 -220 {}
N -660 -220 -560 -220 {}
N -560 -220 -380 -220 {}
N -380 -220 -200 -220 {}
N 200 -220 380 -220 {}
N 380 -220 560 -220 {}
N 560 -220 660 -220 {}
N -900 -420 -760 -420 {}
N -760 -420 -560 -420 {}
N -560 -420 -380 -420 {}
N -380 -420 -200 -420 {}
N -200 -420 200 -420 {}
N 200 -420 380 -420 {}
N 380 -420 560 -420 {}
N 560 -420 760 -420 {}
N 760 -420 940 -420 {}
N 940 -420 1120 -420 {}
N 1120 -420 1300 -420 {}
N 1300 -420 1560 -420 {}
N -640 -100 -600 -100 {}
N 600 -100 640 -100 {}
N -560 -270 -560 -220 {}
N -560 -220 -560 -130 {}
N 560 -270 560 -220 {}
N 560 -220 560 -130 {}
N -560 -70 -560 -30 {}
N 560 -70 560 -30 {}
N -560 -30 0 -30 {}
N 0 -30 560 -30 {}
N 0 -30 0 10 {}
N -80 40 -40 40 {}
N 0 40 10 40 {}
N 10 40 10 70 {}
N 10 70 0 70 {}
N 0 70 0 280 {}
N -760 -270 -760 40 {}
N -760 40 -760 70 {}
N -760 40 -700 40 {}
N -700 40 -700 100 {}
N -720 100 -700 100 {}
N -700 100 720 100 {}
N -760 100 -770 100 {}
N -770 100 -770 130 {}
N -770 130 -760 130 {}
N 760 100 770 100 {}
N 770 100 770 130 {}
N 770 130 760 130 {}
N -760 130 -760 280 {}
N 760 130 760 280 {}
N 760 -270 760 -60 {}
N 760 -60 760 70 {}
N 940 -300 950 -300 {}
N 950 -300 950 -330 {}
N 950 -330 940 -330 {}
N 940 -330 940 -420 {}
N 1120 -300 1130 -300 {}
N 1130 -300 1130 -330 {}
N 1130 -330 1120 -330 {}
N 1120 -330 1120 -420 {}
N 1300 -300 1310 -300 {}
N 1310 -300 1310 -330 {}
N 1310 -330 1300 -330 {}
N 1300 -330 1300 -420 {}
N 760 -60 880 -60 {}
N 880 -300 880 -60 {}
N 880 -300 900 -300 {}
N 880 -60 900 -60 {}
N 840 40 900 40 {}
N 840 140 900 140 {}
N 1080 -300 1060 -300 {}
N 1260 -300 1240 -300 {}
N 940 -270 940 -220 {}
N 1120 -270 1120 -220 {}
N 1300 -270 1300 -220 {}
N 940 -220 1120 -220 {}
N 1120 -220 1300 -220 {}
N 1300 -220 1480 -220 {}
N 940 -220 940 -90 {}
N 940 -30 940 -10 {}
N 940 -10 940 10 {}
N 940 70 940 90 {}
N 940 90 940 110 {}
N 940 140 950 140 {}
N 950 140 950 170 {}
N 950 170 940 170 {}
N 940 170 940 280 {}
N 1560 -300 1570 -300 {}
N 1570 -300 1570 -330 {}
N 1570 -330 1560 -330 {}
N 1560 -330 1560 -420 {}
N 1480 -300 1480 -220 {}
N 1480 -220 1480 140 {}
N 1480 -300 1520 -300 {}
N 1480 140 1520 140 {}
N 1560 -270 1560 -60 {}
N 1560 -60 1560 110 {}
N 1560 -60 1720 -60 {}
N 1560 140 1570 140 {}
N 1570 140 1570 170 {}
N 1570 170 1560 170 {}
N 1560 170 1560 280 {}
N -900 280 -760 280 {}
N -760 280 0 280 {}
N 0 280 760 280 {}
N 760 280 940 280 {}
N 940 280 1560 280 {}
