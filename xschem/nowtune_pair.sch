v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nowtune_pair.sch : PMOS cross-coupled pair, footed tails and filtered bias} -1400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1400 -650 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1400 700 0 1 {name=p1 lab=vss}
C {iopin.sym} -1400 -450 0 1 {name=p2 lab=en0}
C {iopin.sym} -1400 -150 0 1 {name=p3 lab=en1}
C {iopin.sym} -1400 250 0 1 {name=p4 lab=ibias}
N -1400 -650 -1340 -650 {}
C {lab_pin.sym} -1340 -650 0 1 {name=l1 lab=vdd}
N -1400 700 -1340 700 {}
C {lab_pin.sym} -1340 700 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1260 -500 0 0 {name=MINV0_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1240 -500 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 -400 0 0 {name=MINV0_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1240 -400 0 1 {name=l4 lab=vss}
N -1280 -500 -1300 -500 {}
N -1300 -500 -1300 -400 {}
N -1300 -400 -1280 -400 {}
N -1240 -470 -1240 -430 {}
C {lab_pin.sym} -1240 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -1240 -370 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -1240 -450 0 1 {name=l7 lab=en0_b}
N -1400 -450 -1300 -450 {}
T {enable inverter} -1240 -540 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -1260 -200 0 0 {name=MINV1_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1240 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 -100 0 0 {name=MINV1_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1240 -100 0 1 {name=l9 lab=vss}
N -1280 -200 -1300 -200 {}
N -1300 -200 -1300 -100 {}
N -1300 -100 -1280 -100 {}
N -1240 -170 -1240 -130 {}
C {lab_pin.sym} -1240 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -1240 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -1240 -150 0 1 {name=l12 lab=en1_b}
N -1400 -150 -1300 -150 {}
T {enable inverter} -1240 -240 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -500 0 0 {name=MON_LOW_P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1040 -500 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 -400 0 0 {name=MON_LOW_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1040 -400 0 1 {name=l14 lab=vss}
N -1080 -500 -1100 -500 {}
N -1100 -500 -1100 -400 {}
N -1100 -400 -1080 -400 {}
N -1040 -470 -1040 -430 {}
C {lab_pin.sym} -1040 -530 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -1040 -370 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -1100 -450 0 0 {name=l17 lab=en0_b}
C {lab_pin.sym} -1040 -450 0 1 {name=l18 lab=on_low}
T {footer drive of the en0 leg and sinks} -1040 -540 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -250 0 0 {name=MON_HIGH_P1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1040 -250 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 -180 0 0 {name=MON_HIGH_P2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -1040 -180 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 -90 0 0 {name=MON_HIGH_N1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1040 -90 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -90 0 0 {name=MON_HIGH_N2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -940 -90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -1040 -280 0 1 {name=l23 lab=vdd}
N -1040 -220 -1040 -210 {}
C {lab_wire.sym} -1040 -220 0 0 {name=w1 lab=on_high_m}
N -1040 -150 -1040 -120 {}
N -1040 -120 -940 -120 {}
C {lab_pin.sym} -1040 -60 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -940 -60 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -1080 -250 0 0 {name=l26 lab=en0_b}
C {lab_pin.sym} -1080 -90 0 0 {name=l27 lab=en0_b}
C {lab_pin.sym} -1080 -180 0 0 {name=l28 lab=en1_b}
C {lab_pin.sym} -980 -90 0 0 {name=l29 lab=en1_b}
N -940 -120 -900 -120 {}
C {lab_pin.sym} -900 -120 0 1 {name=l30 lab=on_high}
T {footer drive of the en1 leg: en0 and en1, into a 48u gate} -1040 -280 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} -760 -470 0 0 {name=RDLY0
w=0.5u
l=270u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -760 -500 0 0 {name=l31 lab=en0_b}
C {sg13g2_pr/cap_cmim.sym} -680 -390 0 0 {name=CDLY0
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N -760 -440 -760 -430 {}
N -760 -430 -680 -430 {}
N -680 -430 -680 -420 {}
C {lab_wire.sym} -720 -430 0 0 {name=w2 lab=ramp0}
C {lab_pin.sym} -680 -360 0 1 {name=l32 lab=vss}
T {timer: 0.9 Mohm x 0.6 pF at tt, window 0.2 to 0.6 us} -820 -530 0 0 0.18 0.18 {layer=4}
T {minimum inverters: logic levels only} -600 -330 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -480 0 0 {name=MD0_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -540 -480 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -380 0 0 {name=MD0_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -540 -380 0 1 {name=l34 lab=vss}
N -580 -480 -600 -480 {}
N -600 -480 -600 -380 {}
N -600 -380 -580 -380 {}
N -540 -450 -540 -410 {}
C {lab_pin.sym} -540 -510 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -540 -350 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -540 -430 0 1 {name=l37 lab=late0}
N -680 -430 -600 -430 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -480 0 0 {name=MD0B_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -400 -480 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -380 0 0 {name=MD0B_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -400 -380 0 1 {name=l39 lab=vss}
N -440 -480 -460 -480 {}
N -460 -480 -460 -380 {}
N -460 -380 -440 -380 {}
N -400 -450 -400 -410 {}
C {lab_pin.sym} -400 -510 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -400 -350 0 1 {name=l41 lab=vss}
C {lab_pin.sym} -460 -430 0 0 {name=l42 lab=late0}
C {lab_pin.sym} -400 -430 0 1 {name=l43 lab=late0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -490 0 0 {name=MX0A_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -220 -490 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -490 0 1 {name=MX0A_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -140 -490 0 0 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -350 0 0 {name=MX0B_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -220 -350 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -350 0 1 {name=MX0B_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -140 -350 0 0 {name=l47 lab=vdd}
N -220 -520 -140 -520 {}
N -220 -460 -140 -460 {}
N -220 -380 -140 -380 {}
N -220 -320 -140 -320 {}
C {lab_pin.sym} -220 -520 0 0 {name=l48 lab=late0_b}
C {lab_pin.sym} -220 -380 0 0 {name=l49 lab=late0}
N -140 -460 -80 -460 {}
N -80 -460 -80 -320 {}
N -80 -320 -140 -320 {}
C {lab_pin.sym} -80 -390 0 1 {name=l50 lab=edge0}
C {lab_pin.sym} -260 -490 0 0 {name=l51 lab=en0}
C {lab_pin.sym} -100 -490 0 1 {name=l52 lab=en0_b}
C {lab_pin.sym} -260 -350 0 0 {name=l53 lab=en0_b}
C {lab_pin.sym} -100 -350 0 1 {name=l54 lab=en0}
T {XOR: high while the delayed copy lags} -260 -570 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} -760 -170 0 0 {name=RDLY1
w=0.5u
l=270u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -760 -200 0 0 {name=l55 lab=en1_b}
C {sg13g2_pr/cap_cmim.sym} -680 -90 0 0 {name=CDLY1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N -760 -140 -760 -130 {}
N -760 -130 -680 -130 {}
N -680 -130 -680 -120 {}
C {lab_wire.sym} -720 -130 0 0 {name=w3 lab=ramp1}
C {lab_pin.sym} -680 -60 0 1 {name=l56 lab=vss}
T {timer: 0.9 Mohm x 0.6 pF at tt, window 0.2 to 0.6 us} -820 -230 0 0 0.18 0.18 {layer=4}
T {minimum inverters: logic levels only} -600 -30 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -180 0 0 {name=MD1_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -540 -180 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -80 0 0 {name=MD1_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -540 -80 0 1 {name=l58 lab=vss}
N -580 -180 -600 -180 {}
N -600 -180 -600 -80 {}
N -600 -80 -580 -80 {}
N -540 -150 -540 -110 {}
C {lab_pin.sym} -540 -210 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -540 -50 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -540 -130 0 1 {name=l61 lab=late1}
N -680 -130 -600 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -180 0 0 {name=MD1B_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -400 -180 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -80 0 0 {name=MD1B_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -400 -80 0 1 {name=l63 lab=vss}
N -440 -180 -460 -180 {}
N -460 -180 -460 -80 {}
N -460 -80 -440 -80 {}
N -400 -150 -400 -110 {}
C {lab_pin.sym} -400 -210 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} -400 -50 0 1 {name=l65 lab=vss}
C {lab_pin.sym} -460 -130 0 0 {name=l66 lab=late1}
C {lab_pin.sym} -400 -130 0 1 {name=l67 lab=late1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -190 0 0 {name=MX1A_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -220 -190 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -190 0 1 {name=MX1A_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -140 -190 0 0 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -50 0 0 {name=MX1B_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -220 -50 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -50 0 1 {name=MX1B_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -140 -50 0 0 {name=l71 lab=vdd}
N -220 -220 -140 -220 {}
N -220 -160 -140 -160 {}
N -220 -80 -140 -80 {}
N -220 -20 -140 -20 {}
C {lab_pin.sym} -220 -220 0 0 {name=l72 lab=late1_b}
C {lab_pin.sym} -220 -80 0 0 {name=l73 lab=late1}
N -140 -160 -80 -160 {}
N -80 -160 -80 -20 {}
N -80 -20 -140 -20 {}
C {lab_pin.sym} -80 -90 0 1 {name=l74 lab=edge1}
C {lab_pin.sym} -260 -190 0 0 {name=l75 lab=en1}
C {lab_pin.sym} -100 -190 0 1 {name=l76 lab=en1_b}
C {lab_pin.sym} -260 -50 0 0 {name=l77 lab=en1_b}
C {lab_pin.sym} -100 -50 0 1 {name=l78 lab=en1}
T {XOR: high while the delayed copy lags} -260 -270 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -400 0 0 {name=MBN_P1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -100 -400 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -330 0 0 {name=MBN_P2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -100 -330 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -240 0 0 {name=MBN_N1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -100 -240 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -240 0 0 {name=MBN_N2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 0 -240 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -100 -430 0 1 {name=l83 lab=vdd}
N -100 -370 -100 -360 {}
C {lab_wire.sym} -100 -370 0 0 {name=w4 lab=bypass_m}
N -100 -300 -100 -270 {}
N -100 -270 0 -270 {}
C {lab_pin.sym} -100 -210 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 0 -210 0 1 {name=l85 lab=vss}
C {lab_pin.sym} -140 -400 0 0 {name=l86 lab=edge0}
C {lab_pin.sym} -140 -240 0 0 {name=l87 lab=edge0}
C {lab_pin.sym} -140 -330 0 0 {name=l88 lab=edge1}
C {lab_pin.sym} -40 -240 0 0 {name=l89 lab=edge1}
N 0 -270 40 -270 {}
C {lab_pin.sym} 40 -270 0 1 {name=l90 lab=bypass_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -320 0 0 {name=MBI_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 -320 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -220 0 0 {name=MBI_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 -220 0 1 {name=l92 lab=vss}
N 100 -320 80 -320 {}
N 80 -320 80 -220 {}
N 80 -220 100 -220 {}
N 140 -290 140 -250 {}
C {lab_pin.sym} 140 -350 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 140 -190 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 80 -270 0 0 {name=l95 lab=bypass_b}
C {lab_pin.sym} 140 -270 0 1 {name=l96 lab=bypass}
T {bypass drive: minimum devices, a gate load of 16 um} -140 -440 0 0 0.18 0.18 {layer=4}
N -1400 250 -1080 250 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 330 0 0 {name=MDIODE
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1080 330 0 1 {name=l97 lab=vss}
N -1080 300 -1080 250 {}
N -1120 330 -1140 330 {}
N -1140 330 -1140 280 {}
N -1140 280 -1080 280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 430 0 0 {name=MFOOT_DIODE
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -1080 430 0 1 {name=l98 lab=vss}
N -1080 360 -1080 400 {}
C {lab_wire.sym} -1080 360 0 0 {name=w5 lab=diode_s}
C {lab_pin.sym} -1120 430 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} -1080 460 0 1 {name=l100 lab=vss}
T {bias diode: one 2u finger for 50 uA} -1300 430 0 0 0.18 0.18 {layer=4}
T {footer replica: the tails' footer drop} -1300 450 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} -900 250 1 0 {name=RFILT
w=0.5u
l=620u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N -1080 250 -930 250 {}
C {sg13g2_pr/cap_cmim.sym} -760 330 0 0 {name=CFILT1
model=cap_cmim
w=40u
l=41.5u
m=1
spiceprefix=X}
N -870 250 -760 250 {}
N -760 250 -760 300 {}
C {lab_pin.sym} -760 360 0 1 {name=l101 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -700 330 0 0 {name=CFILT2
model=cap_cmim
w=40u
l=41.5u
m=1
spiceprefix=X}
N -700 250 -700 300 {}
C {lab_pin.sym} -700 360 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -640 330 0 0 {name=CFILT3
model=cap_cmim
w=40u
l=41.5u
m=1
spiceprefix=X}
N -640 250 -640 300 {}
C {lab_pin.sym} -640 360 0 1 {name=l103 lab=vss}
T {filter: 2 Mohm and 3 x 2.5 pF at tt, 10 kHz} -960 200 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 140 0 0 {name=MBYP_N
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -920 140 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 140 0 1 {name=MBYP_P
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -840 140 0 0 {name=l105 lab=vdd}
N -920 110 -840 110 {}
N -920 170 -840 170 {}
N -1080 250 -1080 170 {}
N -1080 170 -920 170 {}
N -840 110 -760 110 {}
N -760 110 -760 250 {}
C {lab_pin.sym} -960 140 0 0 {name=l106 lab=bypass}
C {lab_pin.sym} -800 140 0 1 {name=l107 lab=bypass_b}
T {bypass: refills the filter after an enable edge} -960 60 0 0 0.18 0.18 {layer=4}
T {8u each side, equal so their charges cancel: refill in 200 ns at ss_cold} -960 80 0 0 0.18 0.18 {layer=4}
N -760 250 640 250 {}
C {lab_wire.sym} -600 250 0 0 {name=l900 lab=gate_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 360 0 0 {name=MSINK_BUF
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 360 0 1 {name=l108 lab=vss}
N -620 250 -620 360 {}
N -580 330 -580 300 {}
N -580 300 -540 300 {}
C {iopin.sym} -540 300 0 0 {name=p5 lab=ibuf}
N -580 390 -580 420 {}
T {buffer bias sink: 1:1, on with en0} -640 600 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 360 0 0 {name=MSINK_DIV
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -430 360 0 1 {name=l109 lab=vss}
N -470 250 -470 360 {}
N -430 330 -430 300 {}
N -430 300 -390 300 {}
C {iopin.sym} -390 300 0 0 {name=p6 lab=idiv}
N -430 390 -430 420 {}
T {prescaler bias sink: 1:1, on with en0} -490 620 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 360 0 0 {name=MSINK_VAR
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -280 360 0 1 {name=l110 lab=vss}
N -320 250 -320 360 {}
N -280 330 -280 300 {}
N -280 300 -240 300 {}
C {iopin.sym} -240 300 0 0 {name=p7 lab=ivar}
N -280 390 -280 420 {}
T {varactor bias sink: half width, 25 uA} -340 640 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 360 0 0 {name=MSINK_REF
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -130 360 0 1 {name=l111 lab=vss}
N -170 250 -170 360 {}
N -130 330 -130 300 {}
N -130 300 -90 300 {}
C {iopin.sym} -90 300 0 0 {name=p8 lab=iref}
N -130 390 -130 420 {}
T {line reference sink: half width, 25 uA} -190 660 0 0 0.18 0.18 {layer=4}
N -580 420 -130 420 {}
C {lab_wire.sym} -300 420 0 0 {name=w6 lab=sink_s}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 490 0 0 {name=MFOOT_SINK
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -180 490 0 1 {name=l112 lab=vss}
N -180 420 -180 460 {}
C {lab_pin.sym} -220 490 0 0 {name=l113 lab=on_low}
C {lab_pin.sym} -180 520 0 1 {name=l114 lab=vss}
T {sinks' footer: 6 fingers' width} -160 540 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 360 0 0 {name=MTAIL_LOW
l=0.5u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 360 0 1 {name=l115 lab=vss}
N 220 250 220 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 460 0 0 {name=MFOOT_LOW
l=0.13u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 460 0 1 {name=l116 lab=vss}
N 260 390 260 430 {}
C {lab_wire.sym} 260 410 0 0 {name=w7 lab=foot_low}
C {lab_pin.sym} 220 460 0 0 {name=l117 lab=on_low}
C {lab_pin.sym} 260 490 0 1 {name=l118 lab=vss}
T {tail leg en0: 48 fingers, 2.4 mA} 290 350 0 0 0.18 0.18 {layer=4}
T {footer: as wide, so its drop matches the diode's} 290 470 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 0 0 {name=MTAIL_HIGH
l=0.5u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 500 360 0 1 {name=l119 lab=vss}
N 460 250 460 360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 460 0 0 {name=MFOOT_HIGH
l=0.13u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 500 460 0 1 {name=l120 lab=vss}
N 500 390 500 430 {}
C {lab_wire.sym} 500 410 0 0 {name=w8 lab=foot_high}
C {lab_pin.sym} 460 460 0 0 {name=l121 lab=on_high}
C {lab_pin.sym} 500 490 0 1 {name=l122 lab=vss}
T {tail leg en1: 24 fingers, 1.2 mA} 530 350 0 0 0.18 0.18 {layer=4}
T {footer: as wide, so its drop matches the diode's} 530 470 0 0 0.18 0.18 {layer=4}
N 260 330 260 200 {}
N 260 200 500 200 {}
N 500 200 500 330 {}
N 380 200 380 120 {}
C {iopin.sym} 380 120 0 0 {name=p9 lab=ct}
C {iopin.sym} 260 -200 0 0 {name=p10 lab=tp}
C {iopin.sym} 500 -200 0 0 {name=p11 lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -350 0 1 {name=MCROSS_P
l=0.13u
w=560u
ng=280
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 260 -350 0 0 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -350 0 0 {name=MCROSS_N
l=0.13u
w=560u
ng=280
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 500 -350 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 260 -380 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 500 -380 0 1 {name=l126 lab=vdd}
N 260 -320 260 -200 {}
N 500 -320 500 -200 {}
N 300 -350 320 -350 {}
N 320 -350 320 -280 {}
N 320 -280 500 -280 {}
N 460 -350 440 -350 {}
N 440 -350 440 -300 {}
N 440 -300 260 -300 {}
T {cross pair: gm/2 2.5x tank loss at code 63, ss_cold, en 01} 540 -370 0 0 0.18 0.18 {layer=4}
