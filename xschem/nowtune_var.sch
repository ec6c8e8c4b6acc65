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
l=4.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {1.25 kohm rppd: its noise under the follower's at 1 MHz} -330 -250 0 0 0.18 0.18 {layer=4}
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
l=4.7u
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
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -100 0 1 {name=MWIDE_TUNE_P
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 -100 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MWIDE_PARK_N
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 100 0 1 {name=MWIDE_PARK_P
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 100 0 0 {name=l12 lab=vdd}
T {wide mode: gates on vtune; 1 kohm at ss_cold} 640 -230 0 0 0.18 0.18 {layer=4}
T {narrow mode: gates parked on the filtered line} 640 200 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 760 -180 0 1 {name=l13 lab=vtune}
C {lab_pin.sym} 760 180 0 1 {name=l14 lab=vfilt}
C {lab_pin.sym} 680 -100 0 0 {name=l15 lab=mode}
C {lab_pin.sym} 840 -100 0 1 {name=l16 lab=mode_b}
C {lab_pin.sym} 680 100 0 0 {name=l17 lab=mode_b}
C {lab_pin.sym} 840 100 0 1 {name=l18 lab=mode}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MINV_P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MINV_N
l=0.13u
w=2u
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
T {31 kohm rppd: 0.6 V at 20 uA} 1280 -200 0 0 0.18 0.18 {layer=4}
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
N 720 130 760 130 {lab=vfilt}
N 760 130 800 130 {lab=vfilt}
N 760 130 760 180 {lab=vfilt}
N 1020 -30 1020 0 {lab=mode_b}
N 1020 0 1020 30 {lab=mode_b}
N 1020 0 1080 0 {lab=mode_b}
N 980 -60 940 -60 {lab=mode}
N 940 -60 940 0 {lab=mode}
N 940 0 940 60 {lab=mode}
N 940 60 980 60 {lab=mode}
N 880 0 940 0 {lab=mode}
C {iopin.sym} 1400 -600 0 1 {name=p100 lab=vdd}
C {iopin.sym} 1400 600 0 1 {name=p101 lab=vss}
N 1400 -600 4400 -600 {}
N 1400 600 4400 600 {}
T {mirrors from ivar: 4u/1u fingers of 5 uA, long L against supply pushing} 1500 -700 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -520 0 0 {name=MREF
l=1u
w=20u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {25 uA from the core's sink} 1640 -480 0 0 0.18 0.18 {layer=4}
N 1620 -550 1620 -600 {}
C {lab_pin.sym} 1620 -520 0 1 {name=l103 lab=vdd}
N 1580 -520 1560 -520 {}
N 1560 -520 1560 -440 {}
N 1620 -490 1620 -440 {}
N 1560 -440 1620 -440 {}
C {iopin.sym} 1560 -400 0 1 {name=p103 lab=ivar}
N 1560 -440 1560 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -520 0 0 {name=MPARK_SRC
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {20 uA into RPARK} 1840 -480 0 0 0.18 0.18 {layer=4}
N 1820 -550 1820 -600 {}
C {lab_pin.sym} 1820 -520 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1780 -520 0 0 {name=l106 lab=ivar}
C {sg13g2_pr/rppd.sym} 1820 -200 0 0 {name=RPARK
w=0.5u
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {31 kohm rppd: 0.6 V at 20 uA} 1700 -120 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1900 -200 0 0 {name=CPARK
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
N 1820 -490 1820 -230 {}
N 1820 -300 1900 -300 {}
N 1900 -300 1900 -230 {}
C {iopin.sym} 1780 -300 0 1 {name=p106 lab=vpark}
N 1780 -300 1820 -300 {}
N 1820 -170 1820 600 {}
N 1900 -170 1900 600 {}
T {hold level for the user's loop filter} 1700 -90 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -520 0 0 {name=MLINE_SRC
l=1u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {3 x MPARK_SRC: 60 uA} 2140 -480 0 0 0.18 0.18 {layer=4}
N 2120 -550 2120 -600 {}
C {lab_pin.sym} 2120 -520 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2080 -520 0 0 {name=l109 lab=ivar}
C {sg13g2_pr/rppd.sym} 2080 -200 0 0 {name=RLINE1
w=0.5u
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2080 -300 2080 -230 {}
N 2080 -170 2080 600 {}
C {sg13g2_pr/rppd.sym} 2140 -200 0 0 {name=RLINE2
w=0.5u
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2140 -300 2140 -230 {}
N 2140 -170 2140 600 {}
C {sg13g2_pr/rppd.sym} 2200 -200 0 0 {name=RLINE3
w=0.5u
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 2200 -300 2200 -230 {}
N 2200 -170 2200 600 {}
N 2120 -490 2120 -300 {}
N 2080 -300 2280 -300 {}
C {lab_pin.sym} 2080 -300 0 0 {name=l110 lab=vline}
T {3 x RPARK in parallel: vline equals vpark,} 2040 -120 0 0 0.18 0.18 {layer=4}
T {and fills the filter 3 times faster} 2040 -100 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 2500 -360 0 0 {name=RFILT
w=0.5u
l=1360u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {3.7 Mohm rhigh: no junction on vfilt} 2520 -420 0 0 0.18 0.18 {layer=4}
N 2280 -300 2280 -440 {}
N 2280 -440 2500 -440 {}
N 2500 -440 2500 -390 {}
N 2500 -330 2500 -270 {}
N 2500 -270 2700 -270 {}
C {lab_pin.sym} 2700 -270 0 1 {name=l111 lab=vfilt}
C {sg13g2_pr/cap_cmim.sym} 2700 -150 0 0 {name=CFILT
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
T {5.4 pF: corner near 10 kHz} 2720 -120 0 0 0.18 0.18 {layer=4}
N 2700 -270 2700 -180 {}
N 2700 -120 2700 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -80 0 0 {name=MBYP_FP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 60 0 0 {name=MBYP_FN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2280 -300 2280 -110 {}
N 2280 -110 2520 -110 {}
N 2520 -50 2620 -50 {}
N 2520 90 2620 90 {}
N 2620 90 2620 -200 {}
N 2620 -200 2700 -200 {}
C {lab_pin.sym} 2480 -80 0 0 {name=l112 lab=byp_b}
C {lab_pin.sym} 2480 60 0 0 {name=l113 lab=byp}
C {lab_pin.sym} 2520 -80 0 1 {name=l114 lab=vline}
C {lab_pin.sym} 2520 60 0 1 {name=l115 lab=vss}
N 2280 -110 2280 30 {}
N 2280 30 2520 30 {}
T {bypass while the timer runs after en0} 2300 130 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -300 0 0 {name=MREP
l=0.5u
w=56u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {follower: 2 x the first release at its density,} 2940 -330 0 0 0.18 0.18 {layer=4}
T {so park minus vbias is unchanged; 160 uA} 2940 -310 0 0 0.18 0.18 {layer=4}
N 2920 -330 2920 -600 {}
C {lab_pin.sym} 2920 -300 0 1 {name=l116 lab=vss}
N 2700 -270 2860 -270 {}
N 2860 -270 2860 -300 {}
N 2860 -300 2880 -300 {}
N 2920 -270 2920 -100 {}
C {lab_pin.sym} 2920 -100 0 1 {name=l117 lab=vbias}
C {sg13g2_pr/cap_cmim.sym} 3000 -40 0 0 {name=CBIAS
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
T {bias filter} 3020 0 0 0 0.18 0.18 {layer=4}
N 2920 -100 3000 -100 {}
N 3000 -100 3000 -70 {}
C {lab_pin.sym} 3000 -10 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 200 0 0 {name=MSINK_REP
l=1u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {constant 160 uA sink, weakly inverted} 2940 230 0 0 0.18 0.18 {layer=4}
T {for 0.15 V of headroom at ss_cold} 2940 250 0 0 0.18 0.18 {layer=4}
N 2920 -100 2920 170 {}
N 2920 230 2920 300 {}
C {lab_pin.sym} 2920 300 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2920 200 0 1 {name=l120 lab=vss}
N 2880 200 2840 200 {}
N 2840 200 2840 330 {}
C {lab_pin.sym} 2840 200 0 0 {name=l121 lab=nsink}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -520 0 0 {name=MFEED
l=1u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {80 uA to the sink reference} 3440 -480 0 0 0.18 0.18 {layer=4}
N 3420 -550 3420 -600 {}
C {lab_pin.sym} 3420 -520 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3380 -520 0 0 {name=l123 lab=ivar}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=MSINK_REF
l=1u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {80 uA reference, 1:2 to the sink} 3440 240 0 0 0.18 0.18 {layer=4}
N 3420 -490 3420 170 {}
N 3420 -200 3500 -200 {}
C {lab_pin.sym} 3500 -200 0 1 {name=l124 lab=nref}
N 3420 230 3420 600 {}
C {lab_pin.sym} 3420 200 0 1 {name=l125 lab=vss}
N 3380 200 3340 200 {}
N 3340 200 3340 120 {}
N 3340 120 3420 120 {}
C {sg13g2_pr/rhigh.sym} 3150 360 0 0 {name=RSFILT
w=0.5u
l=1360u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {sink gate filter: 3.7 Mohm rhigh} 3020 440 0 0 0.18 0.18 {layer=4}
N 3340 200 3340 330 {}
N 3340 330 3150 330 {}
N 3150 390 3000 390 {}
N 3000 390 3000 330 {}
N 3000 330 2840 330 {}
C {sg13g2_pr/cap_cmim.sym} 2840 460 0 0 {name=CSINK
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
N 2840 330 2840 430 {}
N 2840 490 2840 600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 500 0 1 {name=MBYP_SN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3340 330 3340 470 {}
N 3340 470 3130 470 {}
N 3130 530 3000 530 {}
N 3000 530 3000 390 {}
C {lab_pin.sym} 3170 500 0 1 {name=l126 lab=byp}
C {lab_pin.sym} 3130 500 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1400 800 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1400 1300 0 0 {name=l129 lab=vss}
N 1400 800 3000 800 {}
N 1400 1300 3000 1300 {}
T {start timer: bypass from en0 for about 1.4 us} 1500 720 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MEN_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=MEN_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {iopin.sym} 1500 1040 0 1 {name=p129 lab=en0}
N 1500 1040 1580 1040 {}
N 1580 960 1580 1120 {}
N 1620 930 1620 800 {}
N 1620 1150 1620 1300 {}
C {lab_pin.sym} 1620 960 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1120 0 1 {name=l132 lab=vss}
N 1620 990 1620 1090 {}
N 1620 1040 1700 1040 {}
C {lab_pin.sym} 1700 1040 0 1 {name=l133 lab=en0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1120 0 0 {name=MRESET
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1700 1040 1700 1120 {}
N 1700 1120 1880 1120 {}
N 1920 1150 1920 1300 {}
C {lab_pin.sym} 1920 1120 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 900 0 0 {name=MRAMP
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {about 0.3 uA from ivar} 1940 870 0 0 0.18 0.18 {layer=4}
N 1920 870 1920 800 {}
C {lab_pin.sym} 1920 900 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1880 900 0 0 {name=l136 lab=ivar}
N 1920 930 1920 1090 {}
N 1920 1000 1980 1000 {}
C {lab_pin.sym} 1980 1000 0 1 {name=l137 lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1020 0 0 {name=MCRAMP
l=5u
w=15u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {ramp capacitor, gate on ramp} 2140 1060 0 0 0.18 0.18 {layer=4}
N 1920 1020 2080 1020 {}
N 2120 990 2120 800 {}
C {lab_pin.sym} 2120 1020 0 1 {name=l138 lab=vdd}
N 2120 1050 2120 1100 {}
C {lab_pin.sym} 2120 1100 0 1 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 960 0 0 {name=MTI_P
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1120 0 0 {name=MTI_N
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {long: little current while ramp crosses} 2440 1160 0 0 0.18 0.18 {layer=4}
N 1920 1070 2380 1070 {}
N 2380 960 2380 1120 {}
N 2420 930 2420 800 {}
N 2420 1150 2420 1300 {}
C {lab_pin.sym} 2420 960 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 2420 1120 0 1 {name=l141 lab=vss}
N 2420 990 2420 1090 {}
N 2420 1040 2500 1040 {}
N 2500 1040 2580 1040 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 960 0 0 {name=MTB_P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=MTB_N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 2580 960 2580 1120 {}
N 2620 930 2620 800 {}
N 2620 1150 2620 1300 {}
C {lab_pin.sym} 2620 960 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 2620 1120 0 1 {name=l143 lab=vss}
N 2620 990 2620 1090 {}
N 2620 1040 2720 1040 {}
C {lab_pin.sym} 2720 1040 0 1 {name=l144 lab=byp_b}
C {lab_pin.sym} 2500 1040 0 1 {name=l145 lab=byp}
