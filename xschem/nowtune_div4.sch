v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -1000 -420 0 0 0.3 0.3 {}
T {nowtune_div4.sch : CML divide-by-4 prescaler} -1000 -390 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -1000 -360 0 0 0.3 0.3 {}
C {ipin.sym} -1000 120 0 0 {name=p0 lab=inp}
C {ipin.sym} -1000 200 0 0 {name=p1 lab=inn}
C {opin.sym} 1400 -40 0 0 {name=p2 lab=fdiv}
C {iopin.sym} -1000 -260 0 1 {name=p3 lab=vdd}
C {iopin.sym} -1000 560 0 1 {name=p4 lab=vss}
C {iopin.sym} 700 420 0 0 {name=p5 lab=ibias}
C {ipin.sym} 700 480 0 0 {name=p6 lab=en}
C {sg13g2_pr/cap_cmim.sym} -900 120 3 0 {name=CINP
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -900 200 3 1 {name=CINN
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -800 -240 0 1 {name=RCK1P
w=0.5e-6
l=7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} -800 320 2 0 {name=RCK1N
w=0.5e-6
l=7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -800 -270 0 1 {name=l1 lab=vrep}
C {lab_pin.sym} -800 350 0 1 {name=l2 lab=vrep}
C {nowtune_div4_latch1.sym} -500 0 0 0 {name=xmaster1}
C {nowtune_div4_latch1.sym} -200 0 0 0 {name=xslave1}
C {lab_wire.sym} -350 -40 0 0 {name=l3 lab=m1p}
C {lab_wire.sym} -350 -20 0 0 {name=l4 lab=m1n}
C {lab_pin.sym} -580 40 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} -420 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -420 20 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 40 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} -120 0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -120 20 0 1 {name=l10 lab=vss}
C {lab_wire.sym} -800 120 0 0 {name=l11 lab=clk1p}
C {lab_wire.sym} -800 200 0 0 {name=l12 lab=clk1n}
C {lab_wire.sym} -80 -40 0 1 {name=l13 lab=s1p}
C {lab_wire.sym} -100 -20 0 0 {name=l14 lab=s1n}
C {sg13g2_pr/cap_cmim.sym} 60 120 3 0 {name=CCK2P
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 200 3 1 {name=CCK2N
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 160 -240 0 0 {name=RCK2P
w=0.5e-6
l=14e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 160 320 2 1 {name=RCK2N
w=0.5e-6
l=14e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 160 -270 0 0 {name=l15 lab=vrep}
C {lab_pin.sym} 160 350 0 0 {name=l16 lab=vrep}
C {lab_wire.sym} 160 120 0 0 {name=l17 lab=clk2p}
C {lab_wire.sym} 160 200 0 0 {name=l18 lab=clk2n}
C {nowtune_div4_latch2.sym} 500 0 0 0 {name=xmaster2}
C {nowtune_div4_latch2.sym} 800 0 0 0 {name=xslave2}
C {lab_wire.sym} 650 -40 0 0 {name=l19 lab=m2p}
C {lab_wire.sym} 650 -20 0 0 {name=l20 lab=m2n}
C {lab_pin.sym} 420 40 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 580 0 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 580 20 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 40 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 880 0 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 20 0 1 {name=l26 lab=vss}
C {nowtune_div4_cmos.sym} 1200 0 0 0 {name=xcmos}
C {nowtune_div4_bias.sym} 900 460 0 0 {name=xbias}
C {lab_wire.sym} 920 -40 0 1 {name=l27 lab=s2p}
C {lab_wire.sym} 900 -20 0 0 {name=l28 lab=s2n}
C {lab_wire.sym} 1060 460 0 1 {name=l29 lab=ok}
C {lab_pin.sym} 1120 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1280 -20 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 980 420 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 980 440 0 1 {name=l34 lab=vrep}
C {lab_pin.sym} 980 480 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 980 500 0 1 {name=l36 lab=vss}
T {input coupling} -1000 -180 0 0 0.2 0.2 {}
T {first divide-by-2} -660 -180 0 0 0.2 0.2 {}
T {second stage coupling} -40 -180 0 0 0.2 0.2 {}
T {second divide-by-2} 340 -180 0 0 0.2 0.2 {}
T {output and bias} 1120 -180 0 0 0.2 0.2 {}
T {296 fF against about
20 fF of clock gates} -1000 390 0 0 0.2 0.2 {}
T {21 kohm, 26 MHz corner} -760 -250 0 0 0.2 0.2 {}
T {150 fF against about
10 fF of clock gates} 0 390 0 0 0.2 0.2 {}
T {41 kohm, 7% droop
at 650 MHz} 290 -270 0 0 0.2 0.2 {}
N -1000 120 -930 120 {}
N -1000 200 -930 200 {}
N -800 -210 -800 120 {}
N -800 290 -800 200 {}
N -420 -40 -350 -40 {}
N -350 -40 -280 -40 {}
N -420 -20 -350 -20 {}
N -350 -20 -280 -20 {}
N -580 0 -680 0 {}
N -680 0 -680 120 {}
N -580 20 -660 20 {}
N -660 20 -660 200 {}
N -280 0 -340 0 {}
N -340 0 -340 200 {}
N -280 20 -360 20 {}
N -360 20 -360 120 {}
N -870 120 -800 120 {}
N -800 120 -680 120 {}
N -680 120 -360 120 {}
N -870 200 -800 200 {}
N -800 200 -660 200 {}
N -660 200 -340 200 {}
N -120 -20 -100 -20 {}
N -100 -20 -100 -120 {}
N -100 -120 -620 -120 {}
N -620 -120 -620 -40 {}
N -620 -40 -580 -40 {}
N -80 -40 -80 -140 {}
N -80 -140 -640 -140 {}
N -640 -140 -640 -20 {}
N -640 -20 -580 -20 {}
N -120 -40 -80 -40 {}
N -80 -40 -20 -40 {}
N -120 -20 -100 -20 {}
N -100 -20 -40 -20 {}
N -20 -40 -20 120 {}
N -20 120 30 120 {}
N -40 -20 -40 200 {}
N -40 200 30 200 {}
N 160 -210 160 120 {}
N 160 290 160 200 {}
N 580 -40 650 -40 {}
N 650 -40 720 -40 {}
N 580 -20 650 -20 {}
N 650 -20 720 -20 {}
N 420 0 320 0 {}
N 320 0 320 120 {}
N 420 20 340 20 {}
N 340 20 340 200 {}
N 720 0 660 0 {}
N 660 0 660 200 {}
N 720 20 640 20 {}
N 640 20 640 120 {}
N 90 120 160 120 {}
N 160 120 320 120 {}
N 320 120 640 120 {}
N 90 200 160 200 {}
N 160 200 340 200 {}
N 340 200 660 200 {}
N 880 -20 900 -20 {}
N 900 -20 900 -120 {}
N 900 -120 380 -120 {}
N 380 -120 380 -40 {}
N 380 -40 420 -40 {}
N 920 -40 920 -140 {}
N 920 -140 360 -140 {}
N 360 -140 360 -20 {}
N 360 -20 420 -20 {}
N 880 -40 920 -40 {}
N 920 -40 1120 -40 {}
N 880 -20 900 -20 {}
N 900 -20 1120 -20 {}
N 1280 -40 1400 -40 {}
N 980 460 1060 460 {}
N 1060 460 1060 20 {}
N 1060 20 1120 20 {}
N 700 420 820 420 {}
N 700 480 760 480 {}
N 760 440 760 480 {}
N 760 480 760 540 {}
N 760 440 820 440 {}
N 760 540 1080 540 {}
N 1080 540 1080 40 {}
N 1080 40 1120 40 {}
