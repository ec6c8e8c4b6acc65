v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=tp}
C {iopin.sym} -400 40 0 0 {name=p1 lab=tn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vtune}
C {iopin.sym} -400 120 0 0 {name=p3 lab=mode}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCOUPLE_P
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 lab=gate_p}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=tp}
T {coupling: keeps the gate bias apart from ct} 60 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CCOUPLE_N
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 500 30 0 0 {name=l3 lab=tn}
T {coupling, bottom plate on tn} 560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RGATE_P
w=0.5u
l=3.4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l4 lab=gate_p}
C {lab_pin.sym} 1000 30 0 0 {name=l5 lab=vgate}
T {10 kohm: leakage droop small, loss under 0.05 mS} 1060 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=RGATE_N
w=0.5u
l=3.4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 1500 30 0 0 {name=l7 lab=vgate}
T {10 kohm: leakage droop small, loss under 0.05 mS} 1560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MVAR_NARROW_P
l=0.5u
w=80u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l8 lab=vtune}
C {lab_pin.sym} 1980 0 0 0 {name=l9 lab=gate_p}
C {lab_pin.sym} 2020 30 0 1 {name=l10 lab=vtune}
C {lab_pin.sym} 2020 0 0 1 {name=l11 lab=vss}
T {narrow segment: Kn/Kw 0.40} 2060 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MVAR_NARROW_N
l=0.5u
w=80u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l12 lab=vtune}
C {lab_pin.sym} 2480 0 0 0 {name=l13 lab=gate_n}
C {lab_pin.sym} 2520 30 0 1 {name=l14 lab=vtune}
C {lab_pin.sym} 2520 0 0 1 {name=l15 lab=vss}
T {narrow segment} 2560 40 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MVAR_WIDE_P
l=0.5u
w=120u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=ctrl_wide}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=gate_p}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=ctrl_wide}
C {lab_pin.sym} 20 260 0 1 {name=l19 lab=vss}
T {wide segment} 60 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MVAR_WIDE_N
l=0.5u
w=120u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l20 lab=ctrl_wide}
C {lab_pin.sym} 480 260 0 0 {name=l21 lab=gate_n}
C {lab_pin.sym} 520 290 0 1 {name=l22 lab=ctrl_wide}
C {lab_pin.sym} 520 260 0 1 {name=l23 lab=vss}
T {wide segment} 560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1000 260 0 0 {name=RVG_TOP
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 230 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1000 290 0 0 {name=l25 lab=vgate}
T {gate bias 0.92 vdd: fold stays above 1.2 V at ss_cold} 1060 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1500 260 0 0 {name=RVG_BOT
w=0.5u
l=115u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l26 lab=vgate}
C {lab_pin.sym} 1500 290 0 0 {name=l27 lab=vss}
T {10 uA: gate leakage droop under 10 mV} 1560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2000 260 0 0 {name=CVG
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l28 lab=vgate}
C {lab_pin.sym} 2000 290 0 0 {name=l29 lab=vss}
T {gate bias filter} 2060 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 2500 260 0 0 {name=RPARK_TOP
w=0.5u
l=101u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2500 230 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2500 290 0 0 {name=l31 lab=park}
T {park divider: 0.6 V} 2560 300 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RPARK_BOT
w=0.5u
l=101u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 490 0 0 {name=l32 lab=park}
C {lab_pin.sym} 0 550 0 0 {name=l33 lab=vss}
T {park divider} 60 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 500 520 0 0 {name=CPARK
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 500 490 0 0 {name=l34 lab=park}
C {lab_pin.sym} 500 550 0 0 {name=l35 lab=vss}
T {park filter} 560 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MWIDE_TUNE_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l36 lab=vtune}
C {lab_pin.sym} 980 520 0 0 {name=l37 lab=mode}
C {lab_pin.sym} 1020 550 0 1 {name=l38 lab=ctrl_wide}
C {lab_pin.sym} 1020 520 0 1 {name=l39 lab=vss}
T {wide mode: control plate on vtune} 1060 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MWIDE_TUNE_P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l40 lab=vtune}
C {lab_pin.sym} 1480 520 0 0 {name=l41 lab=mode_b}
C {lab_pin.sym} 1520 490 0 1 {name=l42 lab=ctrl_wide}
C {lab_pin.sym} 1520 520 0 1 {name=l43 lab=vdd}
T {transmission gate} 1560 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MWIDE_PARK_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l44 lab=park}
C {lab_pin.sym} 1980 520 0 0 {name=l45 lab=mode_b}
C {lab_pin.sym} 2020 550 0 1 {name=l46 lab=ctrl_wide}
C {lab_pin.sym} 2020 520 0 1 {name=l47 lab=vss}
T {narrow mode: control plate parked} 2060 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 520 0 0 {name=MWIDE_PARK_P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2520 550 0 1 {name=l48 lab=park}
C {lab_pin.sym} 2480 520 0 0 {name=l49 lab=mode}
C {lab_pin.sym} 2520 490 0 1 {name=l50 lab=ctrl_wide}
C {lab_pin.sym} 2520 520 0 1 {name=l51 lab=vdd}
T {transmission gate} 2560 560 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MINV_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=mode_b}
C {lab_pin.sym} -20 780 0 0 {name=l53 lab=mode}
C {lab_pin.sym} 20 810 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l55 lab=vss}
T {mode inverter} 60 820 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 780 0 0 {name=MINV_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l56 lab=mode_b}
C {lab_pin.sym} 480 780 0 0 {name=l57 lab=mode}
C {lab_pin.sym} 520 750 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 520 780 0 1 {name=l59 lab=vdd}
T {mode inverter} 560 820 0 0 0.18 0.18 {layer=4}
