v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
T {nowtune_div4.sch : CML divide-by-4 prescaler} -400 -470 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -440 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p0 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p2 lab=fdiv}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=vss}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=ibias}
C {ipin.sym} -600 -160 0 0 {name=p6 lab=en}
T {input coupling} -300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -400 0 0 {name=CINP
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -300 -430 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -300 -370 0 1 {name=l2 lab=clk1p}
T {296 fF against about 20 fF of clock gates} -220 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -400 0 0 {name=CINN
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -100 -430 0 1 {name=l3 lab=inn}
C {lab_pin.sym} -100 -370 0 1 {name=l4 lab=clk1n}
C {sg13g2_pr/rhigh.sym} 100 -400 0 0 {name=RCK1P
w=0.5e-6
l=7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 100 -430 0 1 {name=l5 lab=vrep}
C {lab_pin.sym} 100 -370 0 1 {name=l6 lab=clk1p}
T {21 kohm, 26 MHz corner} 180 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -400 0 0 {name=RCK1N
w=0.5e-6
l=7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -430 0 1 {name=l7 lab=vrep}
C {lab_pin.sym} 300 -370 0 1 {name=l8 lab=clk1n}
T {first divide-by-2} -300 -260 0 0 0.2 0.2 {}
C {nowtune_div4_latch1.sym} -200 -100 0 0 {name=xmaster1}
C {lab_pin.sym} -280 -140 0 0 {name=l9 lab=s1n}
C {lab_pin.sym} -280 -120 0 0 {name=l10 lab=s1p}
C {lab_pin.sym} -280 -100 0 0 {name=l11 lab=clk1p}
C {lab_pin.sym} -280 -80 0 0 {name=l12 lab=clk1n}
C {lab_pin.sym} -280 -60 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} -120 -140 0 1 {name=l14 lab=m1p}
C {lab_pin.sym} -120 -120 0 1 {name=l15 lab=m1n}
C {lab_pin.sym} -120 -100 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -120 -80 0 1 {name=l17 lab=vss}
C {nowtune_div4_latch1.sym} 200 -100 0 0 {name=xslave1}
C {lab_pin.sym} 120 -140 0 0 {name=l18 lab=m1p}
C {lab_pin.sym} 120 -120 0 0 {name=l19 lab=m1n}
C {lab_pin.sym} 120 -100 0 0 {name=l20 lab=clk1n}
C {lab_pin.sym} 120 -80 0 0 {name=l21 lab=clk1p}
C {lab_pin.sym} 120 -60 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 280 -140 0 1 {name=l23 lab=s1p}
C {lab_pin.sym} 280 -120 0 1 {name=l24 lab=s1n}
C {lab_pin.sym} 280 -100 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -80 0 1 {name=l26 lab=vss}
T {second stage coupling} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CCK2P
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l27 lab=s1p}
C {lab_pin.sym} 600 -170 0 1 {name=l28 lab=clk2p}
T {150 fF against about 10 fF of clock gates} 680 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CCK2N
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l29 lab=s1n}
C {lab_pin.sym} 800 -170 0 1 {name=l30 lab=clk2n}
C {sg13g2_pr/rhigh.sym} 1000 -200 0 0 {name=RCK2P
w=0.5e-6
l=14e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l31 lab=vrep}
C {lab_pin.sym} 1000 -170 0 1 {name=l32 lab=clk2p}
T {41 kohm, 7% droop at 650 MHz} 1080 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -200 0 0 {name=RCK2N
w=0.5e-6
l=14e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l33 lab=vrep}
C {lab_pin.sym} 1200 -170 0 1 {name=l34 lab=clk2n}
T {second divide-by-2} -300 140 0 0 0.2 0.2 {}
C {nowtune_div4_latch2.sym} -200 300 0 0 {name=xmaster2}
C {lab_pin.sym} -280 260 0 0 {name=l35 lab=s2n}
C {lab_pin.sym} -280 280 0 0 {name=l36 lab=s2p}
C {lab_pin.sym} -280 300 0 0 {name=l37 lab=clk2p}
C {lab_pin.sym} -280 320 0 0 {name=l38 lab=clk2n}
C {lab_pin.sym} -280 340 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} -120 260 0 1 {name=l40 lab=m2p}
C {lab_pin.sym} -120 280 0 1 {name=l41 lab=m2n}
C {lab_pin.sym} -120 300 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -120 320 0 1 {name=l43 lab=vss}
C {nowtune_div4_latch2.sym} 200 300 0 0 {name=xslave2}
C {lab_pin.sym} 120 260 0 0 {name=l44 lab=m2p}
C {lab_pin.sym} 120 280 0 0 {name=l45 lab=m2n}
C {lab_pin.sym} 120 300 0 0 {name=l46 lab=clk2n}
C {lab_pin.sym} 120 320 0 0 {name=l47 lab=clk2p}
C {lab_pin.sym} 120 340 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 280 260 0 1 {name=l49 lab=s2p}
C {lab_pin.sym} 280 280 0 1 {name=l50 lab=s2n}
C {lab_pin.sym} 280 300 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 280 320 0 1 {name=l52 lab=vss}
T {output and bias} 600 140 0 0 0.2 0.2 {}
C {nowtune_div4_cmos.sym} 700 300 0 0 {name=xcmos}
C {lab_pin.sym} 620 260 0 0 {name=l53 lab=s2p}
C {lab_pin.sym} 620 280 0 0 {name=l54 lab=s2n}
C {lab_pin.sym} 620 300 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 620 320 0 0 {name=l56 lab=ok}
C {lab_pin.sym} 620 340 0 0 {name=l57 lab=en}
C {lab_pin.sym} 780 260 0 1 {name=l58 lab=fdiv}
C {lab_pin.sym} 780 280 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 780 300 0 1 {name=l60 lab=vss}
C {nowtune_div4_bias.sym} 700 600 0 0 {name=xbias}
C {lab_pin.sym} 620 560 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 620 580 0 0 {name=l62 lab=en}
C {lab_pin.sym} 780 560 0 1 {name=l63 lab=vbn}
C {lab_pin.sym} 780 580 0 1 {name=l64 lab=vrep}
C {lab_pin.sym} 780 600 0 1 {name=l65 lab=ok}
C {lab_pin.sym} 780 620 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 780 640 0 1 {name=l67 lab=vss}
