v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
T {nowtune_div4_cmos.sch : CML to CMOS converter with output gate} -400 -470 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -440 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=inn}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=vbn}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=ok}
C {ipin.sym} -300 -40 0 0 {name=p4 lab=en}
C {opin.sym} -300 0 0 0 {name=p5 lab=out}
C {iopin.sym} -300 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vss}
T {loads and mirrors} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MLA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=da}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=da}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {diode, low VSG keeps the pair in steering} 80 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MLB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=db}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=db}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MUA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=da}
C {lab_pin.sym} 420 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vdd}
T {1:1 copies} 480 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MUB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l13 lab=db}
C {lab_pin.sym} 620 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=x}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdd}
T {input pair} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MIA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=da}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=vss}
T {steers 50 uA fully on the 460 mV swing} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MIB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l22 lab=db}
C {lab_pin.sym} 220 90 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 220 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MMID
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=mid}
C {lab_pin.sym} 420 90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l29 lab=mid}
C {lab_pin.sym} 620 30 0 1 {name=l30 lab=x}
C {lab_pin.sym} 620 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l32 lab=vss}
T {pull-down of the rail-to-rail node} 680 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MT
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 820 90 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l36 lab=vss}
T {one unit, 50 uA} 880 30 0 0 0.2 0.2 {}
T {park the mirrors when off} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPARKA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l37 lab=en}
C {lab_pin.sym} 1020 -230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1020 -170 0 1 {name=l39 lab=da}
C {lab_pin.sym} 1020 -200 0 1 {name=l40 lab=vdd}
T {a floating mirror gate leaks 0.5 uA hot} 1080 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPARKA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l41 lab=ok}
C {lab_pin.sym} 1220 -230 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l43 lab=da}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPARKB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l45 lab=en}
C {lab_pin.sym} 1420 -230 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1420 -170 0 1 {name=l47 lab=db}
C {lab_pin.sym} 1420 -200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPARKB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l49 lab=ok}
C {lab_pin.sym} 1620 -230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1620 -170 0 1 {name=l51 lab=db}
C {lab_pin.sym} 1620 -200 0 1 {name=l52 lab=vdd}
T {gate and output} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPG1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l53 lab=x}
C {lab_pin.sym} 20 230 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l55 lab=y}
C {lab_pin.sym} 20 260 0 1 {name=l56 lab=vdd}
T {NAND3 pull-ups, rise matched to the stack} 80 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MPG2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 180 260 0 0 {name=l57 lab=ok}
C {lab_pin.sym} 220 230 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 220 290 0 1 {name=l59 lab=y}
C {lab_pin.sym} 220 260 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MPG3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l61 lab=en}
C {lab_pin.sym} 420 230 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 420 290 0 1 {name=l63 lab=y}
C {lab_pin.sym} 420 260 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MNG1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l65 lab=x}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=y}
C {lab_pin.sym} 20 490 0 1 {name=l67 lab=n1}
C {lab_pin.sym} 20 460 0 1 {name=l68 lab=vss}
T {stack of three, forces fdiv low when off} 80 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNG2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 180 460 0 0 {name=l69 lab=ok}
C {lab_pin.sym} 220 430 0 1 {name=l70 lab=n1}
C {lab_pin.sym} 220 490 0 1 {name=l71 lab=n2}
C {lab_pin.sym} 220 460 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MNG3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 380 460 0 0 {name=l73 lab=en}
C {lab_pin.sym} 420 430 0 1 {name=l74 lab=n2}
C {lab_pin.sym} 420 490 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 460 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 580 260 0 0 {name=l77 lab=y}
C {lab_pin.sym} 620 230 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 620 290 0 1 {name=l79 lab=out}
C {lab_pin.sym} 620 260 0 1 {name=l80 lab=vdd}
T {drives the counter input} 680 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MNO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 460 0 0 {name=l81 lab=y}
C {lab_pin.sym} 620 430 0 1 {name=l82 lab=out}
C {lab_pin.sym} 620 490 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 620 460 0 1 {name=l84 lab=vss}
