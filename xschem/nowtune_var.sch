v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 1 {name=p0 lab=tp}
C {sg13g2_pr/cap_cmim.sym} -500 -300 1 0 {name=CCOUPLE_P
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
T {coupling: 2 pF, S/D bias apart from the tank} -600 -280 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 200 -300 0 1 {name=l1 lab=sd_p}
C {sg13g2_pr/rppd.sym} -350 -240 0 0 {name=RBIAS_P
w=1u
l=9.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {2.5 kohm rppd: S/D bias settles in about 15 ns} -330 -250 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -240 0 1 {name=MVAR_NARROW_P
l=0.5u
w=156u
ng=39
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -60 -240 0 0 {name=l2 lab=vss}
T {narrow: 0.44 of the width for the hand-over reach} 0 -190 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -240 0 1 {name=MVAR_WIDE_P
l=0.5u
w=200u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 240 -240 0 0 {name=l3 lab=vss}
T {wide: 0.56 of the width} 300 -190 0 0 0.18 0.18 {layer=4}
C {iopin.sym} -700 300 0 1 {name=p1 lab=tn}
C {sg13g2_pr/cap_cmim.sym} -500 300 1 0 {name=CCOUPLE_N
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
T {coupling} -600 260 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 200 300 0 1 {name=l4 lab=sd_n}
C {sg13g2_pr/rppd.sym} -350 240 0 0 {name=RBIAS_N
w=1u
l=9.4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 240 0 1 {name=MVAR_NARROW_N
l=0.5u
w=156u
ng=39
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -60 240 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 1 {name=MVAR_WIDE_N
l=0.5u
w=200u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 240 240 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -350 0 0 0 {name=l7 lab=vbias}
C {iopin.sym} 50 0 0 1 {name=p2 lab=vtune}
C {lab_pin.sym} 350 240 0 1 {name=l8 lab=ctrl_wide}
T {inversion branch: gate on the control line, S/D AC-coupled at vbias} -600 -80 0 0 0.18 0.18 {layer=4}
T {f falls as vtune rises, steep region centred on vpark} -600 -55 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MWIDE_TUNE_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -100 0 1 {name=MWIDE_TUNE_P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 -100 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MWIDE_PARK_N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 100 0 1 {name=MWIDE_PARK_P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 100 0 0 {name=l12 lab=vdd}
T {wide mode: gates on vtune} 640 -230 0 0 0.18 0.18 {layer=4}
T {narrow mode: gates parked at vpark} 640 200 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 760 -180 0 1 {name=l13 lab=vtune}
C {lab_pin.sym} 760 180 0 1 {name=l14 lab=vpark}
C {lab_pin.sym} 680 -100 0 0 {name=l15 lab=mode}
C {lab_pin.sym} 840 -100 0 1 {name=l16 lab=mode_b}
C {lab_pin.sym} 680 100 0 0 {name=l17 lab=mode_b}
C {lab_pin.sym} 840 100 0 1 {name=l18 lab=mode}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MINV_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MINV_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 60 0 1 {name=l20 lab=vss}
T {mode inverter} 1060 110 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 1020 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1080 0 0 1 {name=l23 lab=mode_b}
C {iopin.sym} 880 0 0 1 {name=p3 lab=mode}
C {iopin.sym} 1400 -500 0 1 {name=p4 lab=vdd}
C {iopin.sym} 1400 500 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -440 0 1 {name=MPARK_SRC
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -440 0 0 {name=l24 lab=vdd}
T {20 uA into RPARK} 1560 -445 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -440 0 0 {name=MREF
l=1u
w=20u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2020 -440 0 1 {name=l25 lab=vdd}
T {25 uA from the core's sink} 2040 -400 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -440 0 0 {name=MFEED
l=1u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2220 -440 0 1 {name=l26 lab=vdd}
T {80 uA to the follower's sink} 2240 -400 0 0 0.18 0.18 {layer=4}
T {mirrors: 4u/1u fingers of 5 uA, long L against supply pushing} 1500 -560 0 0 0.18 0.18 {layer=4}
C {iopin.sym} 2020 -320 0 0 {name=p6 lab=ivar}
C {iopin.sym} 1400 -300 0 1 {name=p7 lab=vpark}
C {sg13g2_pr/rppd.sym} 1460 -240 0 0 {name=RPARK
w=0.5u
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {31 kohm rppd: 0.6 V at 20 uA} 1280 -200 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1540 -240 0 0 {name=CPARK
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
T {park filter: holds vpark when the wide gates switch} 1300 -170 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -240 0 0 {name=MREP
l=0.5u
w=28u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1880 -240 0 1 {name=l27 lab=vss}
T {replica: varactor fingers at 2.9 uA/um, vbias = vpark - Vgs} 1600 -150 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 1880 -270 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1880 -120 0 0 {name=l29 lab=vbias}
C {sg13g2_pr/cap_cmim.sym} 1960 -60 0 0 {name=CBIAS
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
T {bias filter} 1980 -20 0 0 0.18 0.18 {layer=4}
T {80 uA sink takes the S/D charge when the tank common mode moves} 1600 -100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -240 0 0 {name=MSINK_REF
l=1u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2220 -240 0 1 {name=l30 lab=vss}
T {80 uA reference} 2240 -200 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -30 0 1 {name=MSINK_REP
l=1u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l31 lab=vss}
T {wide and weakly inverted for 0.2 V of headroom} 2180 10 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 2160 -30 0 1 {name=l32 lab=nref}
N -700 -300 -530 -300 {lab=tp}
N -470 -300 -350 -300 {lab=sd_p}
N -350 -300 -100 -300 {lab=sd_p}
N -100 -300 200 -300 {lab=sd_p}
N -350 -300 -350 -270 {lab=sd_p}
N -350 -210 -350 0 {lab=vbias}
N -100 -300 -100 -270 {lab=sd_p}
N -100 -270 -60 -270 {lab=sd_p}
N -100 -210 -60 -210 {lab=sd_p}
N -100 -270 -100 -210 {lab=sd_p}
N -20 -240 50 -240 {lab=vtune}
N 200 -300 200 -270 {lab=sd_p}
N 200 -270 240 -270 {lab=sd_p}
N 200 -210 240 -210 {lab=sd_p}
N 200 -270 200 -210 {lab=sd_p}
N 280 -240 350 -240 {lab=ctrl_wide}
N -700 300 -530 300 {lab=tn}
N -470 300 -350 300 {lab=sd_n}
N -350 300 -100 300 {lab=sd_n}
N -100 300 200 300 {lab=sd_n}
N -350 270 -350 300 {lab=sd_n}
N -350 0 -350 210 {lab=vbias}
N -100 300 -100 270 {lab=sd_n}
N -100 210 -60 210 {lab=sd_n}
N -100 270 -60 270 {lab=sd_n}
N -100 210 -100 270 {lab=sd_n}
N -20 240 50 240 {lab=vtune}
N 200 300 200 270 {lab=sd_n}
N 200 210 240 210 {lab=sd_n}
N 200 270 240 270 {lab=sd_n}
N 200 210 200 270 {lab=sd_n}
N 280 240 350 240 {lab=ctrl_wide}
N 50 -240 50 0 {lab=vtune}
N 50 0 50 240 {lab=vtune}
N 350 -240 350 0 {lab=ctrl_wide}
N 350 0 350 240 {lab=ctrl_wide}
N 720 -130 760 -130 {lab=vtune}
N 760 -130 800 -130 {lab=vtune}
N 760 -130 760 -180 {lab=vtune}
N 720 -70 760 -70 {lab=ctrl_wide}
N 760 -70 800 -70 {lab=ctrl_wide}
N 720 70 760 70 {lab=ctrl_wide}
N 760 70 800 70 {lab=ctrl_wide}
N 760 -70 760 0 {lab=ctrl_wide}
N 760 0 760 70 {lab=ctrl_wide}
N 350 0 760 0 {lab=ctrl_wide}
N 720 130 760 130 {lab=vpark}
N 760 130 800 130 {lab=vpark}
N 760 130 760 180 {lab=vpark}
N 1020 -30 1020 0 {lab=mode_b}
N 1020 0 1020 30 {lab=mode_b}
N 1020 0 1080 0 {lab=mode_b}
N 980 -60 940 -60 {lab=mode}
N 940 -60 940 0 {lab=mode}
N 940 0 940 60 {lab=mode}
N 940 60 980 60 {lab=mode}
N 880 0 940 0 {lab=mode}
N 1400 -500 1780 -500 {lab=vdd}
N 1780 -500 2020 -500 {lab=vdd}
N 2020 -500 2220 -500 {lab=vdd}
N 1780 -470 1780 -500 {lab=vdd}
N 2020 -470 2020 -500 {lab=vdd}
N 2220 -470 2220 -500 {lab=vdd}
N 1820 -440 1840 -440 {lab=ivar}
N 1840 -440 1840 -360 {lab=ivar}
N 1980 -440 1960 -440 {lab=ivar}
N 1960 -440 1960 -360 {lab=ivar}
N 2180 -440 2160 -440 {lab=ivar}
N 2160 -440 2160 -360 {lab=ivar}
N 1840 -360 1960 -360 {lab=ivar}
N 1960 -360 2020 -360 {lab=ivar}
N 2020 -360 2160 -360 {lab=ivar}
N 2020 -410 2020 -360 {lab=ivar}
N 2020 -360 2020 -320 {lab=ivar}
N 1780 -410 1780 -300 {lab=vpark}
N 1400 -300 1460 -300 {lab=vpark}
N 1460 -300 1540 -300 {lab=vpark}
N 1540 -300 1780 -300 {lab=vpark}
N 1780 -300 1800 -300 {lab=vpark}
N 1460 -300 1460 -270 {lab=vpark}
N 1540 -300 1540 -270 {lab=vpark}
N 1460 -210 1460 500 {lab=vss}
N 1540 -210 1540 500 {lab=vss}
N 1840 -240 1800 -240 {lab=vpark}
N 1800 -240 1800 -300 {lab=vpark}
N 1880 -210 1880 -120 {lab=vbias}
N 1880 -120 1960 -120 {lab=vbias}
N 1960 -120 2080 -120 {lab=vbias}
N 1960 -120 1960 -90 {lab=vbias}
N 1960 -30 1960 500 {lab=vss}
N 2220 -410 2220 -300 {lab=nref}
N 2220 -300 2220 -270 {lab=nref}
N 2180 -240 2160 -240 {lab=nref}
N 2160 -240 2160 -300 {lab=nref}
N 2160 -300 2220 -300 {lab=nref}
N 2160 -240 2160 -30 {lab=nref}
N 2160 -30 2120 -30 {lab=nref}
N 2080 -60 2080 -120 {lab=vbias}
N 2080 0 2080 500 {lab=vss}
N 2220 -210 2220 500 {lab=vss}
N 1400 500 1460 500 {lab=vss}
N 1460 500 1540 500 {lab=vss}
N 1540 500 1960 500 {lab=vss}
N 1960 500 2080 500 {lab=vss}
N 2080 500 2220 500 {lab=vss}
