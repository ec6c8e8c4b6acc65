v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p2 lab=tp}
C {iopin.sym} -400 120 0 0 {name=p3 lab=tn}
C {iopin.sym} -400 160 0 0 {name=p4 lab=ct}
C {iopin.sym} -400 200 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p6 lab=en1}
C {iopin.sym} -400 280 0 0 {name=p7 lab=en0}
C {iopin.sym} -400 320 0 0 {name=p8 lab=ibuf}
C {iopin.sym} -400 360 0 0 {name=p9 lab=idiv}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCROSS_P
l=0.13u
w=560u
ng=280
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=tn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {cross pair: gm/2 2.5x tank loss at code 63, ss_cold, en 01} 60 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MCROSS_N
l=0.13u
w=560u
ng=280
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=tn}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=tp}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l7 lab=vdd}
T {cross pair: gm/2 2.5x tank loss at code 63, ss_cold, en 01} 560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MDIODE
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l8 lab=ibias}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l11 lab=vss}
T {bias diode: one 2u finger for 50 uA} 1060 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MTAIL_LOW
l=0.5u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l12 lab=ct}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=gate_low}
C {lab_pin.sym} 1520 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l15 lab=vss}
T {tail leg en0: 48 fingers, 2.4 mA} 1560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MTAIL_HIGH
l=0.5u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l16 lab=ct}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=gate_high}
C {lab_pin.sym} 2020 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l19 lab=vss}
T {tail leg en1: 24 fingers, 1.2 mA} 2060 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MSINK_BUF
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l20 lab=ibuf}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=gate_low}
C {lab_pin.sym} 2520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l23 lab=vss}
T {buffer bias sink: 1:1, on with en0} 2560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSINK_DIV
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l24 lab=idiv}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=gate_low}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=vss}
T {prescaler bias sink: 1:1, on with en0} 60 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MPASS_LOW_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l28 lab=ibias}
C {lab_pin.sym} 480 260 0 0 {name=l29 lab=en0}
C {lab_pin.sym} 520 290 0 1 {name=l30 lab=gate_low}
C {lab_pin.sym} 520 260 0 1 {name=l31 lab=vss}
T {gate switch: passes the diode voltage} 560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 0 {name=MPASS_LOW_P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l32 lab=ibias}
C {lab_pin.sym} 980 260 0 0 {name=l33 lab=en0_b}
C {lab_pin.sym} 1020 230 0 1 {name=l34 lab=gate_low}
C {lab_pin.sym} 1020 260 0 1 {name=l35 lab=vdd}
T {gate switch: PMOS half of the gate} 1060 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MOFF_LOW
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l36 lab=gate_low}
C {lab_pin.sym} 1480 260 0 0 {name=l37 lab=en0_b}
C {lab_pin.sym} 1520 290 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=l39 lab=vss}
T {holds the leg off} 1560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MPASS_HIGH_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l40 lab=gate_low}
C {lab_pin.sym} 1980 260 0 0 {name=l41 lab=en1}
C {lab_pin.sym} 2020 290 0 1 {name=l42 lab=gate_high}
C {lab_pin.sym} 2020 260 0 1 {name=l43 lab=vss}
T {chained after en0: en 10 stays off} 2060 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 260 0 0 {name=MPASS_HIGH_P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2520 290 0 1 {name=l44 lab=gate_low}
C {lab_pin.sym} 2480 260 0 0 {name=l45 lab=en1_b}
C {lab_pin.sym} 2520 230 0 1 {name=l46 lab=gate_high}
C {lab_pin.sym} 2520 260 0 1 {name=l47 lab=vdd}
T {gate switch: PMOS half} 2560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MOFF_HIGH
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l48 lab=gate_high}
C {lab_pin.sym} -20 520 0 0 {name=l49 lab=en1_b}
C {lab_pin.sym} 20 550 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l51 lab=vss}
T {holds the leg off} 60 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MINV0_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l52 lab=en0_b}
C {lab_pin.sym} 480 520 0 0 {name=l53 lab=en0}
C {lab_pin.sym} 520 550 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 520 520 0 1 {name=l55 lab=vss}
T {enable inverter} 560 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 520 0 0 {name=MINV0_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 550 0 1 {name=l56 lab=en0_b}
C {lab_pin.sym} 980 520 0 0 {name=l57 lab=en0}
C {lab_pin.sym} 1020 490 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1020 520 0 1 {name=l59 lab=vdd}
T {enable inverter} 1060 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MINV1_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l60 lab=en1_b}
C {lab_pin.sym} 1480 520 0 0 {name=l61 lab=en1}
C {lab_pin.sym} 1520 550 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1520 520 0 1 {name=l63 lab=vss}
T {enable inverter} 1560 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MINV1_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2020 550 0 1 {name=l64 lab=en1_b}
C {lab_pin.sym} 1980 520 0 0 {name=l65 lab=en1}
C {lab_pin.sym} 2020 490 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2020 520 0 1 {name=l67 lab=vdd}
T {enable inverter} 2060 560 0 0 0.18 0.18 {layer=4}
