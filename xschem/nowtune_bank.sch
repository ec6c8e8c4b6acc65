v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -720 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=en0}
C {iopin.sym} 1100 -140 0 0 {name=p2 lab=tp}
C {iopin.sym} 1100 -260 0 0 {name=p3 lab=tn}
C {iopin.sym} -600 1600 0 0 {name=p4 lab=vss}
C {iopin.sym} 540 -620 0 1 {name=p11 lab=iref}
N -600 -720 -300 -720 {lab=vdd}
N -300 -720 180 -720 {lab=vdd}
N 180 -720 360 -720 {lab=vdd}
N 360 -720 480 -720 {lab=vdd}
N -300 -720 -300 -680 {lab=vdd}
C {sg13g2_pr/rhigh.sym} -300 -650 0 0 {name=RREF_TOP
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {divider to the follower's gate: 0.27 V, 6 kohm} -260 -670 0 0 0.18 0.18 {layer=4}
N -300 -620 -300 -605 {lab=ref_gate}
N -300 -605 -300 -590 {lab=ref_gate}
N -300 -605 -200 -605 {lab=ref_gate}
N -200 -605 -100 -605 {lab=ref_gate}
C {lab_wire.sym} -150 -605 0 0 {name=l54 lab=ref_gate}
C {sg13g2_pr/rhigh.sym} -300 -560 0 0 {name=RREF_BOT
w=0.5u
l=2.85u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N -200 -605 -200 -590 {lab=ref_gate}
C {sg13g2_pr/cap_cmim.sym} -200 -560 0 0 {name=CREF
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
T {gate filter} -190 -545 0 0 0.18 0.18 {layer=4}
N -300 -530 -300 -510 {lab=ref_low}
C {lab_wire.sym} -300 -520 0 1 {name=l3 lab=ref_low}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -480 0 0 {name=MREF_EN
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {cuts the divider at en0 = 0: off current} -400 -440 0 0 0.18 0.18 {layer=4}
N -600 -480 -340 -480 {lab=en0}
C {lab_pin.sym} -300 -480 0 1 {name=l5 lab=vss}
N -300 -450 -300 -420 {lab=vss}
N -200 -530 -200 -420 {lab=vss}
N -300 -420 -200 -420 {lab=vss}
N -200 -420 -60 -420 {lab=vss}
N -60 -420 0 -420 {lab=vss}
C {lab_pin.sym} 0 -420 0 1 {name=l4 lab=vss}
N -100 -605 -100 -560 {lab=ref_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -560 0 0 {name=MREF_FOLLOW
l=0.13u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {follower, well at ref: weak inversion, 4 mV for 12 uA of load} -40 -540 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} -60 -560 0 1 {name=l2 lab=ref}
N -60 -530 -60 -420 {lab=vss}
N -60 -590 -60 -620 {lab=ref}
N -60 -620 180 -620 {lab=ref}
C {lab_wire.sym} 60 -620 0 0 {name=l1 lab=ref}
N 180 -640 180 -620 {lab=ref}
N 180 -720 180 -700 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -670 0 1 {name=MREF_SOURCE
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {top source 1:6, 150 uA: ten times the load} 120 -780 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 180 -670 0 0 {name=l55 lab=vdd}
N 220 -670 270 -670 {lab=iref}
N 270 -670 320 -670 {lab=iref}
N 270 -670 270 -620 {lab=iref}
N 270 -620 360 -620 {lab=iref}
N 360 -620 480 -620 {lab=iref}
N 480 -620 540 -620 {lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -670 0 0 {name=MREF_DIODE
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {mirror diode for the 25 uA sink} 300 -760 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 360 -670 0 1 {name=l57 lab=vdd}
N 360 -720 360 -700 {lab=vdd}
N 360 -640 360 -620 {lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -670 0 0 {name=MREF_PULLUP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {holds the source off at en0 = 0} 420 -590 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 440 -670 0 0 {name=l58 lab=en0}
C {lab_pin.sym} 480 -670 0 1 {name=l59 lab=vdd}
N 480 -720 480 -700 {lab=vdd}
N 480 -640 480 -620 {lab=iref}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CFIX_P
model=cap_cmim
w=27.0u
l=27.0u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 2 0 {name=CFIX_N
model=cap_cmim
w=27.0u
l=27.0u
m=1
spiceprefix=X}
T {centring MIM: sized from the parasitic estimate} 860 -320 0 0 0.18 0.18 {layer=4}
N 900 -230 900 -260 {lab=tn}
N 1000 -230 1000 -260 {lab=tn}
N 900 -260 1000 -260 {lab=tn}
N 1000 -260 1100 -260 {lab=tn}
N 900 -170 900 -140 {lab=tp}
N 1000 -170 1000 -140 {lab=tp}
N 900 -140 1000 -140 {lab=tp}
N 1000 -140 1100 -140 {lab=tp}
C {iopin.sym} -600 0 0 0 {name=p5 lab=b5}
N -600 0 -60 0 {lab=b5}
N -60 0 300 0 {lab=b5}
N -60 0 -60 80 {lab=b5}
N -60 80 -60 180 {lab=b5}
N -60 80 -20 80 {lab=b5}
N -60 180 -20 180 {lab=b5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MLINE_P5
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MLINE_N5
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=ref}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=ref}
C {lab_pin.sym} 20 210 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l9 lab=vss}
T {line driver: 32 units: 64 off nodes, about 4.7 pC to lift} 60 190 0 0 0.18 0.18 {layer=4}
N 20 110 20 130 {lab=line5}
N 20 130 20 150 {lab=line5}
N 20 130 320 130 {lab=line5}
N 320 130 320 50 {lab=line5}
C {lab_pin.sym} 320 130 0 1 {name=l10 lab=line5}
N 320 50 360 50 {lab=line5}
N 300 0 300 30 {lab=b5}
N 300 30 360 30 {lab=b5}
C {nowtune_bank_unit.sym} 500 -20 0 0 {name=xunit5[31:0]
}
N 360 -10 340 -10 {lab=tp}
C {lab_pin.sym} 340 -10 0 0 {name=l11 lab=tp}
N 360 10 340 10 {lab=tn}
C {lab_pin.sym} 340 10 0 0 {name=l12 lab=tn}
N 360 70 340 70 {lab=vss}
C {lab_pin.sym} 340 70 0 0 {name=l13 lab=vss}
T {32 units of 43 fF, each its own instance} 660 20 0 0 0.18 0.18 {layer=4}
C {iopin.sym} -600 260 0 0 {name=p6 lab=b4}
N -600 260 -60 260 {lab=b4}
N -60 260 300 260 {lab=b4}
N -60 260 -60 340 {lab=b4}
N -60 340 -60 440 {lab=b4}
N -60 340 -20 340 {lab=b4}
N -60 440 -20 440 {lab=b4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MLINE_P4
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MLINE_N4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l14 lab=ref}
C {lab_pin.sym} 20 340 0 1 {name=l15 lab=ref}
C {lab_pin.sym} 20 470 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l17 lab=vss}
T {line driver: 16 units} 60 450 0 0 0.18 0.18 {layer=4}
N 20 370 20 390 {lab=line4}
N 20 390 20 410 {lab=line4}
N 20 390 320 390 {lab=line4}
N 320 390 320 310 {lab=line4}
C {lab_pin.sym} 320 390 0 1 {name=l18 lab=line4}
N 320 310 360 310 {lab=line4}
N 300 260 300 290 {lab=b4}
N 300 290 360 290 {lab=b4}
C {nowtune_bank_unit.sym} 500 240 0 0 {name=xunit4[15:0]
}
N 360 250 340 250 {lab=tp}
C {lab_pin.sym} 340 250 0 0 {name=l19 lab=tp}
N 360 270 340 270 {lab=tn}
C {lab_pin.sym} 340 270 0 0 {name=l20 lab=tn}
N 360 330 340 330 {lab=vss}
C {lab_pin.sym} 340 330 0 0 {name=l21 lab=vss}
T {16 units of 43 fF, each its own instance} 660 280 0 0 0.18 0.18 {layer=4}
C {iopin.sym} -600 520 0 0 {name=p7 lab=b3}
N -600 520 -60 520 {lab=b3}
N -60 520 300 520 {lab=b3}
N -60 520 -60 600 {lab=b3}
N -60 600 -60 700 {lab=b3}
N -60 600 -20 600 {lab=b3}
N -60 700 -20 700 {lab=b3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MLINE_P3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MLINE_N3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l22 lab=ref}
C {lab_pin.sym} 20 600 0 1 {name=l23 lab=ref}
C {lab_pin.sym} 20 730 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l25 lab=vss}
T {line driver: 8 units} 60 710 0 0 0.18 0.18 {layer=4}
N 20 630 20 650 {lab=line3}
N 20 650 20 670 {lab=line3}
N 20 650 320 650 {lab=line3}
N 320 650 320 570 {lab=line3}
C {lab_pin.sym} 320 650 0 1 {name=l26 lab=line3}
N 320 570 360 570 {lab=line3}
N 300 520 300 550 {lab=b3}
N 300 550 360 550 {lab=b3}
C {nowtune_bank_unit.sym} 500 500 0 0 {name=xunit3[7:0]
}
N 360 510 340 510 {lab=tp}
C {lab_pin.sym} 340 510 0 0 {name=l27 lab=tp}
N 360 530 340 530 {lab=tn}
C {lab_pin.sym} 340 530 0 0 {name=l28 lab=tn}
N 360 590 340 590 {lab=vss}
C {lab_pin.sym} 340 590 0 0 {name=l29 lab=vss}
T {8 units of 43 fF, each its own instance} 660 540 0 0 0.18 0.18 {layer=4}
C {iopin.sym} -600 780 0 0 {name=p8 lab=b2}
N -600 780 -60 780 {lab=b2}
N -60 780 300 780 {lab=b2}
N -60 780 -60 860 {lab=b2}
N -60 860 -60 960 {lab=b2}
N -60 860 -20 860 {lab=b2}
N -60 960 -20 960 {lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MLINE_P2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MLINE_N2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l30 lab=ref}
C {lab_pin.sym} 20 860 0 1 {name=l31 lab=ref}
C {lab_pin.sym} 20 990 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l33 lab=vss}
T {line driver: 4 units} 60 970 0 0 0.18 0.18 {layer=4}
N 20 890 20 910 {lab=line2}
N 20 910 20 930 {lab=line2}
N 20 910 320 910 {lab=line2}
N 320 910 320 830 {lab=line2}
C {lab_pin.sym} 320 910 0 1 {name=l34 lab=line2}
N 320 830 360 830 {lab=line2}
N 300 780 300 810 {lab=b2}
N 300 810 360 810 {lab=b2}
C {nowtune_bank_unit.sym} 500 760 0 0 {name=xunit2[3:0]
}
N 360 770 340 770 {lab=tp}
C {lab_pin.sym} 340 770 0 0 {name=l35 lab=tp}
N 360 790 340 790 {lab=tn}
C {lab_pin.sym} 340 790 0 0 {name=l36 lab=tn}
N 360 850 340 850 {lab=vss}
C {lab_pin.sym} 340 850 0 0 {name=l37 lab=vss}
T {4 units of 43 fF, each its own instance} 660 800 0 0 0.18 0.18 {layer=4}
C {iopin.sym} -600 1040 0 0 {name=p9 lab=b1}
N -600 1040 -60 1040 {lab=b1}
N -60 1040 300 1040 {lab=b1}
N -60 1040 -60 1120 {lab=b1}
N -60 1120 -60 1220 {lab=b1}
N -60 1120 -20 1120 {lab=b1}
N -60 1220 -20 1220 {lab=b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MLINE_P1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MLINE_N1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l38 lab=ref}
C {lab_pin.sym} 20 1120 0 1 {name=l39 lab=ref}
C {lab_pin.sym} 20 1250 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 20 1220 0 1 {name=l41 lab=vss}
T {line driver: 2 units} 60 1230 0 0 0.18 0.18 {layer=4}
N 20 1150 20 1170 {lab=line1}
N 20 1170 20 1190 {lab=line1}
N 20 1170 320 1170 {lab=line1}
N 320 1170 320 1090 {lab=line1}
C {lab_pin.sym} 320 1170 0 1 {name=l42 lab=line1}
N 320 1090 360 1090 {lab=line1}
N 300 1040 300 1070 {lab=b1}
N 300 1070 360 1070 {lab=b1}
C {nowtune_bank_unit.sym} 500 1020 0 0 {name=xunit1[1:0]
}
N 360 1030 340 1030 {lab=tp}
C {lab_pin.sym} 340 1030 0 0 {name=l43 lab=tp}
N 360 1050 340 1050 {lab=tn}
C {lab_pin.sym} 340 1050 0 0 {name=l44 lab=tn}
N 360 1110 340 1110 {lab=vss}
C {lab_pin.sym} 340 1110 0 0 {name=l45 lab=vss}
T {2 units of 43 fF, each its own instance} 660 1060 0 0 0.18 0.18 {layer=4}
C {iopin.sym} -600 1300 0 0 {name=p10 lab=b0}
N -600 1300 -60 1300 {lab=b0}
N -60 1300 300 1300 {lab=b0}
N -60 1300 -60 1380 {lab=b0}
N -60 1380 -60 1480 {lab=b0}
N -60 1380 -20 1380 {lab=b0}
N -60 1480 -20 1480 {lab=b0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=MLINE_P0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=MLINE_N0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l46 lab=ref}
C {lab_pin.sym} 20 1380 0 1 {name=l47 lab=ref}
C {lab_pin.sym} 20 1510 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 20 1480 0 1 {name=l49 lab=vss}
T {line driver: 1 unit} 60 1490 0 0 0.18 0.18 {layer=4}
N 20 1410 20 1430 {lab=line0}
N 20 1430 20 1450 {lab=line0}
N 20 1430 320 1430 {lab=line0}
N 320 1430 320 1350 {lab=line0}
C {lab_pin.sym} 320 1430 0 1 {name=l50 lab=line0}
N 320 1350 360 1350 {lab=line0}
N 300 1300 300 1330 {lab=b0}
N 300 1330 360 1330 {lab=b0}
C {nowtune_bank_unit.sym} 500 1280 0 0 {name=xunit0
}
N 360 1290 340 1290 {lab=tp}
C {lab_pin.sym} 340 1290 0 0 {name=l51 lab=tp}
N 360 1310 340 1310 {lab=tn}
C {lab_pin.sym} 340 1310 0 0 {name=l52 lab=tn}
N 360 1370 340 1370 {lab=vss}
C {lab_pin.sym} 340 1370 0 0 {name=l53 lab=vss}
T {1 unit of 43 fF, each its own instance} 660 1320 0 0 0.18 0.18 {layer=4}
