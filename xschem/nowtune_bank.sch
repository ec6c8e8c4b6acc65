v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=tp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=tn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=b5}
C {iopin.sym} -400 120 0 0 {name=p3 lab=b4}
C {iopin.sym} -400 160 0 0 {name=p4 lab=b3}
C {iopin.sym} -400 200 0 0 {name=p5 lab=b2}
C {iopin.sym} -400 240 0 0 {name=p6 lab=b1}
C {iopin.sym} -400 280 0 0 {name=p7 lab=b0}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFIX_P
model=cap_cmim
w=27.8u
l=27.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=tn}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=tp}
T {centring MIM half: sized from the parasitic estimate} 60 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CFIX_N
model=cap_cmim
w=27.8u
l=27.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l2 lab=tp}
C {lab_pin.sym} 500 30 0 0 {name=l3 lab=tn}
T {centring MIM half, mirrored} 560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RREF_TOP
w=0.5u
l=85u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l5 lab=ref}
T {off-bias divider: 0.7 V} 1060 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=RREF_BOT
w=0.5u
l=118u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 1500 30 0 0 {name=l7 lab=vss}
T {off-bias divider} 1560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CREF
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 2000 30 0 0 {name=l9 lab=vss}
T {reference filter} 2060 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MLINE_P0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l10 lab=line0}
C {lab_pin.sym} 2480 0 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 2520 -30 0 1 {name=l12 lab=ref}
C {lab_pin.sym} 2520 0 0 1 {name=l13 lab=ref}
T {line at 0.7 V while off} 2560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MLINE_N0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=line0}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=b0}
C {lab_pin.sym} 20 290 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l17 lab=vss}
T {line at vss while on} 60 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MLINE_P1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l18 lab=line1}
C {lab_pin.sym} 480 260 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 520 230 0 1 {name=l20 lab=ref}
C {lab_pin.sym} 520 260 0 1 {name=l21 lab=ref}
T {line at 0.7 V while off} 560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=MLINE_N1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l22 lab=line1}
C {lab_pin.sym} 980 260 0 0 {name=l23 lab=b1}
C {lab_pin.sym} 1020 290 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1020 260 0 1 {name=l25 lab=vss}
T {line at vss while on} 1060 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MLINE_P2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l26 lab=line2}
C {lab_pin.sym} 1480 260 0 0 {name=l27 lab=b2}
C {lab_pin.sym} 1520 230 0 1 {name=l28 lab=ref}
C {lab_pin.sym} 1520 260 0 1 {name=l29 lab=ref}
T {line at 0.7 V while off} 1560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MLINE_N2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l30 lab=line2}
C {lab_pin.sym} 1980 260 0 0 {name=l31 lab=b2}
C {lab_pin.sym} 2020 290 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2020 260 0 1 {name=l33 lab=vss}
T {line at vss while on} 2060 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 260 0 0 {name=MLINE_P3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2520 290 0 1 {name=l34 lab=line3}
C {lab_pin.sym} 2480 260 0 0 {name=l35 lab=b3}
C {lab_pin.sym} 2520 230 0 1 {name=l36 lab=ref}
C {lab_pin.sym} 2520 260 0 1 {name=l37 lab=ref}
T {line at 0.7 V while off} 2560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MLINE_N3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l38 lab=line3}
C {lab_pin.sym} -20 520 0 0 {name=l39 lab=b3}
C {lab_pin.sym} 20 550 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l41 lab=vss}
T {line at vss while on} 60 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=MLINE_P4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l42 lab=line4}
C {lab_pin.sym} 480 520 0 0 {name=l43 lab=b4}
C {lab_pin.sym} 520 490 0 1 {name=l44 lab=ref}
C {lab_pin.sym} 520 520 0 1 {name=l45 lab=ref}
T {line at 0.7 V while off} 560 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MLINE_N4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l46 lab=line4}
C {lab_pin.sym} 980 520 0 0 {name=l47 lab=b4}
C {lab_pin.sym} 1020 550 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l49 lab=vss}
T {line at vss while on} 1060 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MLINE_P5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l50 lab=line5}
C {lab_pin.sym} 1480 520 0 0 {name=l51 lab=b5}
C {lab_pin.sym} 1520 490 0 1 {name=l52 lab=ref}
C {lab_pin.sym} 1520 520 0 1 {name=l53 lab=ref}
T {line at 0.7 V while off} 1560 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MLINE_N5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l54 lab=line5}
C {lab_pin.sym} 1980 520 0 0 {name=l55 lab=b5}
C {lab_pin.sym} 2020 550 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2020 520 0 1 {name=l57 lab=vss}
T {line at vss while on} 2060 560 0 0 0.18 0.18 {layer=4}
C {nowtune_bank_unit.sym} 2500 520 0 0 {name=xunit0_0
}
C {lab_pin.sym} 2360 530 0 0 {name=l58 lab=tp}
C {lab_pin.sym} 2360 550 0 0 {name=l59 lab=tn}
C {lab_pin.sym} 2360 570 0 0 {name=l60 lab=b0}
C {lab_pin.sym} 2360 590 0 0 {name=l61 lab=line0}
C {lab_pin.sym} 2360 610 0 0 {name=l62 lab=vss}
C {nowtune_bank_unit.sym} 0 780 0 0 {name=xunit1_0
}
C {lab_pin.sym} -140 790 0 0 {name=l63 lab=tp}
C {lab_pin.sym} -140 810 0 0 {name=l64 lab=tn}
C {lab_pin.sym} -140 830 0 0 {name=l65 lab=b1}
C {lab_pin.sym} -140 850 0 0 {name=l66 lab=line1}
C {lab_pin.sym} -140 870 0 0 {name=l67 lab=vss}
C {nowtune_bank_unit.sym} 500 780 0 0 {name=xunit1_1
}
C {lab_pin.sym} 360 790 0 0 {name=l68 lab=tp}
C {lab_pin.sym} 360 810 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 360 830 0 0 {name=l70 lab=b1}
C {lab_pin.sym} 360 850 0 0 {name=l71 lab=line1}
C {lab_pin.sym} 360 870 0 0 {name=l72 lab=vss}
C {nowtune_bank_unit.sym} 1000 780 0 0 {name=xunit2_0
}
C {lab_pin.sym} 860 790 0 0 {name=l73 lab=tp}
C {lab_pin.sym} 860 810 0 0 {name=l74 lab=tn}
C {lab_pin.sym} 860 830 0 0 {name=l75 lab=b2}
C {lab_pin.sym} 860 850 0 0 {name=l76 lab=line2}
C {lab_pin.sym} 860 870 0 0 {name=l77 lab=vss}
C {nowtune_bank_unit.sym} 1500 780 0 0 {name=xunit2_1
}
C {lab_pin.sym} 1360 790 0 0 {name=l78 lab=tp}
C {lab_pin.sym} 1360 810 0 0 {name=l79 lab=tn}
C {lab_pin.sym} 1360 830 0 0 {name=l80 lab=b2}
C {lab_pin.sym} 1360 850 0 0 {name=l81 lab=line2}
C {lab_pin.sym} 1360 870 0 0 {name=l82 lab=vss}
C {nowtune_bank_unit.sym} 2000 780 0 0 {name=xunit2_2
}
C {lab_pin.sym} 1860 790 0 0 {name=l83 lab=tp}
C {lab_pin.sym} 1860 810 0 0 {name=l84 lab=tn}
C {lab_pin.sym} 1860 830 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 1860 850 0 0 {name=l86 lab=line2}
C {lab_pin.sym} 1860 870 0 0 {name=l87 lab=vss}
C {nowtune_bank_unit.sym} 2500 780 0 0 {name=xunit2_3
}
C {lab_pin.sym} 2360 790 0 0 {name=l88 lab=tp}
C {lab_pin.sym} 2360 810 0 0 {name=l89 lab=tn}
C {lab_pin.sym} 2360 830 0 0 {name=l90 lab=b2}
C {lab_pin.sym} 2360 850 0 0 {name=l91 lab=line2}
C {lab_pin.sym} 2360 870 0 0 {name=l92 lab=vss}
C {nowtune_bank_unit.sym} 0 1040 0 0 {name=xunit3_0
}
C {lab_pin.sym} -140 1050 0 0 {name=l93 lab=tp}
C {lab_pin.sym} -140 1070 0 0 {name=l94 lab=tn}
C {lab_pin.sym} -140 1090 0 0 {name=l95 lab=b3}
C {lab_pin.sym} -140 1110 0 0 {name=l96 lab=line3}
C {lab_pin.sym} -140 1130 0 0 {name=l97 lab=vss}
C {nowtune_bank_unit.sym} 500 1040 0 0 {name=xunit3_1
}
C {lab_pin.sym} 360 1050 0 0 {name=l98 lab=tp}
C {lab_pin.sym} 360 1070 0 0 {name=l99 lab=tn}
C {lab_pin.sym} 360 1090 0 0 {name=l100 lab=b3}
C {lab_pin.sym} 360 1110 0 0 {name=l101 lab=line3}
C {lab_pin.sym} 360 1130 0 0 {name=l102 lab=vss}
C {nowtune_bank_unit.sym} 1000 1040 0 0 {name=xunit3_2
}
C {lab_pin.sym} 860 1050 0 0 {name=l103 lab=tp}
C {lab_pin.sym} 860 1070 0 0 {name=l104 lab=tn}
C {lab_pin.sym} 860 1090 0 0 {name=l105 lab=b3}
C {lab_pin.sym} 860 1110 0 0 {name=l106 lab=line3}
C {lab_pin.sym} 860 1130 0 0 {name=l107 lab=vss}
C {nowtune_bank_unit.sym} 1500 1040 0 0 {name=xunit3_3
}
C {lab_pin.sym} 1360 1050 0 0 {name=l108 lab=tp}
C {lab_pin.sym} 1360 1070 0 0 {name=l109 lab=tn}
C {lab_pin.sym} 1360 1090 0 0 {name=l110 lab=b3}
C {lab_pin.sym} 1360 1110 0 0 {name=l111 lab=line3}
C {lab_pin.sym} 1360 1130 0 0 {name=l112 lab=vss}
C {nowtune_bank_unit.sym} 2000 1040 0 0 {name=xunit3_4
}
C {lab_pin.sym} 1860 1050 0 0 {name=l113 lab=tp}
C {lab_pin.sym} 1860 1070 0 0 {name=l114 lab=tn}
C {lab_pin.sym} 1860 1090 0 0 {name=l115 lab=b3}
C {lab_pin.sym} 1860 1110 0 0 {name=l116 lab=line3}
C {lab_pin.sym} 1860 1130 0 0 {name=l117 lab=vss}
C {nowtune_bank_unit.sym} 2500 1040 0 0 {name=xunit3_5
}
C {lab_pin.sym} 2360 1050 0 0 {name=l118 lab=tp}
C {lab_pin.sym} 2360 1070 0 0 {name=l119 lab=tn}
C {lab_pin.sym} 2360 1090 0 0 {name=l120 lab=b3}
C {lab_pin.sym} 2360 1110 0 0 {name=l121 lab=line3}
C {lab_pin.sym} 2360 1130 0 0 {name=l122 lab=vss}
C {nowtune_bank_unit.sym} 0 1300 0 0 {name=xunit3_6
}
C {lab_pin.sym} -140 1310 0 0 {name=l123 lab=tp}
C {lab_pin.sym} -140 1330 0 0 {name=l124 lab=tn}
C {lab_pin.sym} -140 1350 0 0 {name=l125 lab=b3}
C {lab_pin.sym} -140 1370 0 0 {name=l126 lab=line3}
C {lab_pin.sym} -140 1390 0 0 {name=l127 lab=vss}
C {nowtune_bank_unit.sym} 500 1300 0 0 {name=xunit3_7
}
C {lab_pin.sym} 360 1310 0 0 {name=l128 lab=tp}
C {lab_pin.sym} 360 1330 0 0 {name=l129 lab=tn}
C {lab_pin.sym} 360 1350 0 0 {name=l130 lab=b3}
C {lab_pin.sym} 360 1370 0 0 {name=l131 lab=line3}
C {lab_pin.sym} 360 1390 0 0 {name=l132 lab=vss}
C {nowtune_bank_unit.sym} 1000 1300 0 0 {name=xunit4_0
}
C {lab_pin.sym} 860 1310 0 0 {name=l133 lab=tp}
C {lab_pin.sym} 860 1330 0 0 {name=l134 lab=tn}
C {lab_pin.sym} 860 1350 0 0 {name=l135 lab=b4}
C {lab_pin.sym} 860 1370 0 0 {name=l136 lab=line4}
C {lab_pin.sym} 860 1390 0 0 {name=l137 lab=vss}
C {nowtune_bank_unit.sym} 1500 1300 0 0 {name=xunit4_1
}
C {lab_pin.sym} 1360 1310 0 0 {name=l138 lab=tp}
C {lab_pin.sym} 1360 1330 0 0 {name=l139 lab=tn}
C {lab_pin.sym} 1360 1350 0 0 {name=l140 lab=b4}
C {lab_pin.sym} 1360 1370 0 0 {name=l141 lab=line4}
C {lab_pin.sym} 1360 1390 0 0 {name=l142 lab=vss}
C {nowtune_bank_unit.sym} 2000 1300 0 0 {name=xunit4_2
}
C {lab_pin.sym} 1860 1310 0 0 {name=l143 lab=tp}
C {lab_pin.sym} 1860 1330 0 0 {name=l144 lab=tn}
C {lab_pin.sym} 1860 1350 0 0 {name=l145 lab=b4}
C {lab_pin.sym} 1860 1370 0 0 {name=l146 lab=line4}
C {lab_pin.sym} 1860 1390 0 0 {name=l147 lab=vss}
C {nowtune_bank_unit.sym} 2500 1300 0 0 {name=xunit4_3
}
C {lab_pin.sym} 2360 1310 0 0 {name=l148 lab=tp}
C {lab_pin.sym} 2360 1330 0 0 {name=l149 lab=tn}
C {lab_pin.sym} 2360 1350 0 0 {name=l150 lab=b4}
C {lab_pin.sym} 2360 1370 0 0 {name=l151 lab=line4}
C {lab_pin.sym} 2360 1390 0 0 {name=l152 lab=vss}
C {nowtune_bank_unit.sym} 0 1560 0 0 {name=xunit4_4
}
C {lab_pin.sym} -140 1570 0 0 {name=l153 lab=tp}
C {lab_pin.sym} -140 1590 0 0 {name=l154 lab=tn}
C {lab_pin.sym} -140 1610 0 0 {name=l155 lab=b4}
C {lab_pin.sym} -140 1630 0 0 {name=l156 lab=line4}
C {lab_pin.sym} -140 1650 0 0 {name=l157 lab=vss}
C {nowtune_bank_unit.sym} 500 1560 0 0 {name=xunit4_5
}
C {lab_pin.sym} 360 1570 0 0 {name=l158 lab=tp}
C {lab_pin.sym} 360 1590 0 0 {name=l159 lab=tn}
C {lab_pin.sym} 360 1610 0 0 {name=l160 lab=b4}
C {lab_pin.sym} 360 1630 0 0 {name=l161 lab=line4}
C {lab_pin.sym} 360 1650 0 0 {name=l162 lab=vss}
C {nowtune_bank_unit.sym} 1000 1560 0 0 {name=xunit4_6
}
C {lab_pin.sym} 860 1570 0 0 {name=l163 lab=tp}
C {lab_pin.sym} 860 1590 0 0 {name=l164 lab=tn}
C {lab_pin.sym} 860 1610 0 0 {name=l165 lab=b4}
C {lab_pin.sym} 860 1630 0 0 {name=l166 lab=line4}
C {lab_pin.sym} 860 1650 0 0 {name=l167 lab=vss}
C {nowtune_bank_unit.sym} 1500 1560 0 0 {name=xunit4_7
}
C {lab_pin.sym} 1360 1570 0 0 {name=l168 lab=tp}
C {lab_pin.sym} 1360 1590 0 0 {name=l169 lab=tn}
C {lab_pin.sym} 1360 1610 0 0 {name=l170 lab=b4}
C {lab_pin.sym} 1360 1630 0 0 {name=l171 lab=line4}
C {lab_pin.sym} 1360 1650 0 0 {name=l172 lab=vss}
C {nowtune_bank_unit.sym} 2000 1560 0 0 {name=xunit4_8
}
C {lab_pin.sym} 1860 1570 0 0 {name=l173 lab=tp}
C {lab_pin.sym} 1860 1590 0 0 {name=l174 lab=tn}
C {lab_pin.sym} 1860 1610 0 0 {name=l175 lab=b4}
C {lab_pin.sym} 1860 1630 0 0 {name=l176 lab=line4}
C {lab_pin.sym} 1860 1650 0 0 {name=l177 lab=vss}
C {nowtune_bank_unit.sym} 2500 1560 0 0 {name=xunit4_9
}
C {lab_pin.sym} 2360 1570 0 0 {name=l178 lab=tp}
C {lab_pin.sym} 2360 1590 0 0 {name=l179 lab=tn}
C {lab_pin.sym} 2360 1610 0 0 {name=l180 lab=b4}
C {lab_pin.sym} 2360 1630 0 0 {name=l181 lab=line4}
C {lab_pin.sym} 2360 1650 0 0 {name=l182 lab=vss}
C {nowtune_bank_unit.sym} 0 1820 0 0 {name=xunit4_10
}
C {lab_pin.sym} -140 1830 0 0 {name=l183 lab=tp}
C {lab_pin.sym} -140 1850 0 0 {name=l184 lab=tn}
C {lab_pin.sym} -140 1870 0 0 {name=l185 lab=b4}
C {lab_pin.sym} -140 1890 0 0 {name=l186 lab=line4}
C {lab_pin.sym} -140 1910 0 0 {name=l187 lab=vss}
C {nowtune_bank_unit.sym} 500 1820 0 0 {name=xunit4_11
}
C {lab_pin.sym} 360 1830 0 0 {name=l188 lab=tp}
C {lab_pin.sym} 360 1850 0 0 {name=l189 lab=tn}
C {lab_pin.sym} 360 1870 0 0 {name=l190 lab=b4}
C {lab_pin.sym} 360 1890 0 0 {name=l191 lab=line4}
C {lab_pin.sym} 360 1910 0 0 {name=l192 lab=vss}
C {nowtune_bank_unit.sym} 1000 1820 0 0 {name=xunit4_12
}
C {lab_pin.sym} 860 1830 0 0 {name=l193 lab=tp}
C {lab_pin.sym} 860 1850 0 0 {name=l194 lab=tn}
C {lab_pin.sym} 860 1870 0 0 {name=l195 lab=b4}
C {lab_pin.sym} 860 1890 0 0 {name=l196 lab=line4}
C {lab_pin.sym} 860 1910 0 0 {name=l197 lab=vss}
C {nowtune_bank_unit.sym} 1500 1820 0 0 {name=xunit4_13
}
C {lab_pin.sym} 1360 1830 0 0 {name=l198 lab=tp}
C {lab_pin.sym} 1360 1850 0 0 {name=l199 lab=tn}
C {lab_pin.sym} 1360 1870 0 0 {name=l200 lab=b4}
C {lab_pin.sym} 1360 1890 0 0 {name=l201 lab=line4}
C {lab_pin.sym} 1360 1910 0 0 {name=l202 lab=vss}
C {nowtune_bank_unit.sym} 2000 1820 0 0 {name=xunit4_14
}
C {lab_pin.sym} 1860 1830 0 0 {name=l203 lab=tp}
C {lab_pin.sym} 1860 1850 0 0 {name=l204 lab=tn}
C {lab_pin.sym} 1860 1870 0 0 {name=l205 lab=b4}
C {lab_pin.sym} 1860 1890 0 0 {name=l206 lab=line4}
C {lab_pin.sym} 1860 1910 0 0 {name=l207 lab=vss}
C {nowtune_bank_unit.sym} 2500 1820 0 0 {name=xunit4_15
}
C {lab_pin.sym} 2360 1830 0 0 {name=l208 lab=tp}
C {lab_pin.sym} 2360 1850 0 0 {name=l209 lab=tn}
C {lab_pin.sym} 2360 1870 0 0 {name=l210 lab=b4}
C {lab_pin.sym} 2360 1890 0 0 {name=l211 lab=line4}
C {lab_pin.sym} 2360 1910 0 0 {name=l212 lab=vss}
C {nowtune_bank_unit.sym} 0 2080 0 0 {name=xunit5_0
}
C {lab_pin.sym} -140 2090 0 0 {name=l213 lab=tp}
C {lab_pin.sym} -140 2110 0 0 {name=l214 lab=tn}
C {lab_pin.sym} -140 2130 0 0 {name=l215 lab=b5}
C {lab_pin.sym} -140 2150 0 0 {name=l216 lab=line5}
C {lab_pin.sym} -140 2170 0 0 {name=l217 lab=vss}
C {nowtune_bank_unit.sym} 500 2080 0 0 {name=xunit5_1
}
C {lab_pin.sym} 360 2090 0 0 {name=l218 lab=tp}
C {lab_pin.sym} 360 2110 0 0 {name=l219 lab=tn}
C {lab_pin.sym} 360 2130 0 0 {name=l220 lab=b5}
C {lab_pin.sym} 360 2150 0 0 {name=l221 lab=line5}
C {lab_pin.sym} 360 2170 0 0 {name=l222 lab=vss}
C {nowtune_bank_unit.sym} 1000 2080 0 0 {name=xunit5_2
}
C {lab_pin.sym} 860 2090 0 0 {name=l223 lab=tp}
C {lab_pin.sym} 860 2110 0 0 {name=l224 lab=tn}
C {lab_pin.sym} 860 2130 0 0 {name=l225 lab=b5}
C {lab_pin.sym} 860 2150 0 0 {name=l226 lab=line5}
C {lab_pin.sym} 860 2170 0 0 {name=l227 lab=vss}
C {nowtune_bank_unit.sym} 1500 2080 0 0 {name=xunit5_3
}
C {lab_pin.sym} 1360 2090 0 0 {name=l228 lab=tp}
C {lab_pin.sym} 1360 2110 0 0 {name=l229 lab=tn}
C {lab_pin.sym} 1360 2130 0 0 {name=l230 lab=b5}
C {lab_pin.sym} 1360 2150 0 0 {name=l231 lab=line5}
C {lab_pin.sym} 1360 2170 0 0 {name=l232 lab=vss}
C {nowtune_bank_unit.sym} 2000 2080 0 0 {name=xunit5_4
}
C {lab_pin.sym} 1860 2090 0 0 {name=l233 lab=tp}
C {lab_pin.sym} 1860 2110 0 0 {name=l234 lab=tn}
C {lab_pin.sym} 1860 2130 0 0 {name=l235 lab=b5}
C {lab_pin.sym} 1860 2150 0 0 {name=l236 lab=line5}
C {lab_pin.sym} 1860 2170 0 0 {name=l237 lab=vss}
C {nowtune_bank_unit.sym} 2500 2080 0 0 {name=xunit5_5
}
C {lab_pin.sym} 2360 2090 0 0 {name=l238 lab=tp}
C {lab_pin.sym} 2360 2110 0 0 {name=l239 lab=tn}
C {lab_pin.sym} 2360 2130 0 0 {name=l240 lab=b5}
C {lab_pin.sym} 2360 2150 0 0 {name=l241 lab=line5}
C {lab_pin.sym} 2360 2170 0 0 {name=l242 lab=vss}
C {nowtune_bank_unit.sym} 0 2340 0 0 {name=xunit5_6
}
C {lab_pin.sym} -140 2350 0 0 {name=l243 lab=tp}
C {lab_pin.sym} -140 2370 0 0 {name=l244 lab=tn}
C {lab_pin.sym} -140 2390 0 0 {name=l245 lab=b5}
C {lab_pin.sym} -140 2410 0 0 {name=l246 lab=line5}
C {lab_pin.sym} -140 2430 0 0 {name=l247 lab=vss}
C {nowtune_bank_unit.sym} 500 2340 0 0 {name=xunit5_7
}
C {lab_pin.sym} 360 2350 0 0 {name=l248 lab=tp}
C {lab_pin.sym} 360 2370 0 0 {name=l249 lab=tn}
C {lab_pin.sym} 360 2390 0 0 {name=l250 lab=b5}
C {lab_pin.sym} 360 2410 0 0 {name=l251 lab=line5}
C {lab_pin.sym} 360 2430 0 0 {name=l252 lab=vss}
C {nowtune_bank_unit.sym} 1000 2340 0 0 {name=xunit5_8
}
C {lab_pin.sym} 860 2350 0 0 {name=l253 lab=tp}
C {lab_pin.sym} 860 2370 0 0 {name=l254 lab=tn}
C {lab_pin.sym} 860 2390 0 0 {name=l255 lab=b5}
C {lab_pin.sym} 860 2410 0 0 {name=l256 lab=line5}
C {lab_pin.sym} 860 2430 0 0 {name=l257 lab=vss}
C {nowtune_bank_unit.sym} 1500 2340 0 0 {name=xunit5_9
}
C {lab_pin.sym} 1360 2350 0 0 {name=l258 lab=tp}
C {lab_pin.sym} 1360 2370 0 0 {name=l259 lab=tn}
C {lab_pin.sym} 1360 2390 0 0 {name=l260 lab=b5}
C {lab_pin.sym} 1360 2410 0 0 {name=l261 lab=line5}
C {lab_pin.sym} 1360 2430 0 0 {name=l262 lab=vss}
C {nowtune_bank_unit.sym} 2000 2340 0 0 {name=xunit5_10
}
C {lab_pin.sym} 1860 2350 0 0 {name=l263 lab=tp}
C {lab_pin.sym} 1860 2370 0 0 {name=l264 lab=tn}
C {lab_pin.sym} 1860 2390 0 0 {name=l265 lab=b5}
C {lab_pin.sym} 1860 2410 0 0 {name=l266 lab=line5}
C {lab_pin.sym} 1860 2430 0 0 {name=l267 lab=vss}
C {nowtune_bank_unit.sym} 2500 2340 0 0 {name=xunit5_11
}
C {lab_pin.sym} 2360 2350 0 0 {name=l268 lab=tp}
C {lab_pin.sym} 2360 2370 0 0 {name=l269 lab=tn}
C {lab_pin.sym} 2360 2390 0 0 {name=l270 lab=b5}
C {lab_pin.sym} 2360 2410 0 0 {name=l271 lab=line5}
C {lab_pin.sym} 2360 2430 0 0 {name=l272 lab=vss}
C {nowtune_bank_unit.sym} 0 2600 0 0 {name=xunit5_12
}
C {lab_pin.sym} -140 2610 0 0 {name=l273 lab=tp}
C {lab_pin.sym} -140 2630 0 0 {name=l274 lab=tn}
C {lab_pin.sym} -140 2650 0 0 {name=l275 lab=b5}
C {lab_pin.sym} -140 2670 0 0 {name=l276 lab=line5}
C {lab_pin.sym} -140 2690 0 0 {name=l277 lab=vss}
C {nowtune_bank_unit.sym} 500 2600 0 0 {name=xunit5_13
}
C {lab_pin.sym} 360 2610 0 0 {name=l278 lab=tp}
C {lab_pin.sym} 360 2630 0 0 {name=l279 lab=tn}
C {lab_pin.sym} 360 2650 0 0 {name=l280 lab=b5}
C {lab_pin.sym} 360 2670 0 0 {name=l281 lab=line5}
C {lab_pin.sym} 360 2690 0 0 {name=l282 lab=vss}
C {nowtune_bank_unit.sym} 1000 2600 0 0 {name=xunit5_14
}
C {lab_pin.sym} 860 2610 0 0 {name=l283 lab=tp}
C {lab_pin.sym} 860 2630 0 0 {name=l284 lab=tn}
C {lab_pin.sym} 860 2650 0 0 {name=l285 lab=b5}
C {lab_pin.sym} 860 2670 0 0 {name=l286 lab=line5}
C {lab_pin.sym} 860 2690 0 0 {name=l287 lab=vss}
C {nowtune_bank_unit.sym} 1500 2600 0 0 {name=xunit5_15
}
C {lab_pin.sym} 1360 2610 0 0 {name=l288 lab=tp}
C {lab_pin.sym} 1360 2630 0 0 {name=l289 lab=tn}
C {lab_pin.sym} 1360 2650 0 0 {name=l290 lab=b5}
C {lab_pin.sym} 1360 2670 0 0 {name=l291 lab=line5}
C {lab_pin.sym} 1360 2690 0 0 {name=l292 lab=vss}
C {nowtune_bank_unit.sym} 2000 2600 0 0 {name=xunit5_16
}
C {lab_pin.sym} 1860 2610 0 0 {name=l293 lab=tp}
C {lab_pin.sym} 1860 2630 0 0 {name=l294 lab=tn}
C {lab_pin.sym} 1860 2650 0 0 {name=l295 lab=b5}
C {lab_pin.sym} 1860 2670 0 0 {name=l296 lab=line5}
C {lab_pin.sym} 1860 2690 0 0 {name=l297 lab=vss}
C {nowtune_bank_unit.sym} 2500 2600 0 0 {name=xunit5_17
}
C {lab_pin.sym} 2360 2610 0 0 {name=l298 lab=tp}
C {lab_pin.sym} 2360 2630 0 0 {name=l299 lab=tn}
C {lab_pin.sym} 2360 2650 0 0 {name=l300 lab=b5}
C {lab_pin.sym} 2360 2670 0 0 {name=l301 lab=line5}
C {lab_pin.sym} 2360 2690 0 0 {name=l302 lab=vss}
C {nowtune_bank_unit.sym} 0 2860 0 0 {name=xunit5_18
}
C {lab_pin.sym} -140 2870 0 0 {name=l303 lab=tp}
C {lab_pin.sym} -140 2890 0 0 {name=l304 lab=tn}
C {lab_pin.sym} -140 2910 0 0 {name=l305 lab=b5}
C {lab_pin.sym} -140 2930 0 0 {name=l306 lab=line5}
C {lab_pin.sym} -140 2950 0 0 {name=l307 lab=vss}
C {nowtune_bank_unit.sym} 500 2860 0 0 {name=xunit5_19
}
C {lab_pin.sym} 360 2870 0 0 {name=l308 lab=tp}
C {lab_pin.sym} 360 2890 0 0 {name=l309 lab=tn}
C {lab_pin.sym} 360 2910 0 0 {name=l310 lab=b5}
C {lab_pin.sym} 360 2930 0 0 {name=l311 lab=line5}
C {lab_pin.sym} 360 2950 0 0 {name=l312 lab=vss}
C {nowtune_bank_unit.sym} 1000 2860 0 0 {name=xunit5_20
}
C {lab_pin.sym} 860 2870 0 0 {name=l313 lab=tp}
C {lab_pin.sym} 860 2890 0 0 {name=l314 lab=tn}
C {lab_pin.sym} 860 2910 0 0 {name=l315 lab=b5}
C {lab_pin.sym} 860 2930 0 0 {name=l316 lab=line5}
C {lab_pin.sym} 860 2950 0 0 {name=l317 lab=vss}
C {nowtune_bank_unit.sym} 1500 2860 0 0 {name=xunit5_21
}
C {lab_pin.sym} 1360 2870 0 0 {name=l318 lab=tp}
C {lab_pin.sym} 1360 2890 0 0 {name=l319 lab=tn}
C {lab_pin.sym} 1360 2910 0 0 {name=l320 lab=b5}
C {lab_pin.sym} 1360 2930 0 0 {name=l321 lab=line5}
C {lab_pin.sym} 1360 2950 0 0 {name=l322 lab=vss}
C {nowtune_bank_unit.sym} 2000 2860 0 0 {name=xunit5_22
}
C {lab_pin.sym} 1860 2870 0 0 {name=l323 lab=tp}
C {lab_pin.sym} 1860 2890 0 0 {name=l324 lab=tn}
C {lab_pin.sym} 1860 2910 0 0 {name=l325 lab=b5}
C {lab_pin.sym} 1860 2930 0 0 {name=l326 lab=line5}
C {lab_pin.sym} 1860 2950 0 0 {name=l327 lab=vss}
C {nowtune_bank_unit.sym} 2500 2860 0 0 {name=xunit5_23
}
C {lab_pin.sym} 2360 2870 0 0 {name=l328 lab=tp}
C {lab_pin.sym} 2360 2890 0 0 {name=l329 lab=tn}
C {lab_pin.sym} 2360 2910 0 0 {name=l330 lab=b5}
C {lab_pin.sym} 2360 2930 0 0 {name=l331 lab=line5}
C {lab_pin.sym} 2360 2950 0 0 {name=l332 lab=vss}
C {nowtune_bank_unit.sym} 0 3120 0 0 {name=xunit5_24
}
C {lab_pin.sym} -140 3130 0 0 {name=l333 lab=tp}
C {lab_pin.sym} -140 3150 0 0 {name=l334 lab=tn}
C {lab_pin.sym} -140 3170 0 0 {name=l335 lab=b5}
C {lab_pin.sym} -140 3190 0 0 {name=l336 lab=line5}
C {lab_pin.sym} -140 3210 0 0 {name=l337 lab=vss}
C {nowtune_bank_unit.sym} 500 3120 0 0 {name=xunit5_25
}
C {lab_pin.sym} 360 3130 0 0 {name=l338 lab=tp}
C {lab_pin.sym} 360 3150 0 0 {name=l339 lab=tn}
C {lab_pin.sym} 360 3170 0 0 {name=l340 lab=b5}
C {lab_pin.sym} 360 3190 0 0 {name=l341 lab=line5}
C {lab_pin.sym} 360 3210 0 0 {name=l342 lab=vss}
C {nowtune_bank_unit.sym} 1000 3120 0 0 {name=xunit5_26
}
C {lab_pin.sym} 860 3130 0 0 {name=l343 lab=tp}
C {lab_pin.sym} 860 3150 0 0 {name=l344 lab=tn}
C {lab_pin.sym} 860 3170 0 0 {name=l345 lab=b5}
C {lab_pin.sym} 860 3190 0 0 {name=l346 lab=line5}
C {lab_pin.sym} 860 3210 0 0 {name=l347 lab=vss}
C {nowtune_bank_unit.sym} 1500 3120 0 0 {name=xunit5_27
}
C {lab_pin.sym} 1360 3130 0 0 {name=l348 lab=tp}
C {lab_pin.sym} 1360 3150 0 0 {name=l349 lab=tn}
C {lab_pin.sym} 1360 3170 0 0 {name=l350 lab=b5}
C {lab_pin.sym} 1360 3190 0 0 {name=l351 lab=line5}
C {lab_pin.sym} 1360 3210 0 0 {name=l352 lab=vss}
C {nowtune_bank_unit.sym} 2000 3120 0 0 {name=xunit5_28
}
C {lab_pin.sym} 1860 3130 0 0 {name=l353 lab=tp}
C {lab_pin.sym} 1860 3150 0 0 {name=l354 lab=tn}
C {lab_pin.sym} 1860 3170 0 0 {name=l355 lab=b5}
C {lab_pin.sym} 1860 3190 0 0 {name=l356 lab=line5}
C {lab_pin.sym} 1860 3210 0 0 {name=l357 lab=vss}
C {nowtune_bank_unit.sym} 2500 3120 0 0 {name=xunit5_29
}
C {lab_pin.sym} 2360 3130 0 0 {name=l358 lab=tp}
C {lab_pin.sym} 2360 3150 0 0 {name=l359 lab=tn}
C {lab_pin.sym} 2360 3170 0 0 {name=l360 lab=b5}
C {lab_pin.sym} 2360 3190 0 0 {name=l361 lab=line5}
C {lab_pin.sym} 2360 3210 0 0 {name=l362 lab=vss}
C {nowtune_bank_unit.sym} 0 3380 0 0 {name=xunit5_30
}
C {lab_pin.sym} -140 3390 0 0 {name=l363 lab=tp}
C {lab_pin.sym} -140 3410 0 0 {name=l364 lab=tn}
C {lab_pin.sym} -140 3430 0 0 {name=l365 lab=b5}
C {lab_pin.sym} -140 3450 0 0 {name=l366 lab=line5}
C {lab_pin.sym} -140 3470 0 0 {name=l367 lab=vss}
C {nowtune_bank_unit.sym} 500 3380 0 0 {name=xunit5_31
}
C {lab_pin.sym} 360 3390 0 0 {name=l368 lab=tp}
C {lab_pin.sym} 360 3410 0 0 {name=l369 lab=tn}
C {lab_pin.sym} 360 3430 0 0 {name=l370 lab=b5}
C {lab_pin.sym} 360 3450 0 0 {name=l371 lab=line5}
C {lab_pin.sym} 360 3470 0 0 {name=l372 lab=vss}
