v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
T {nowtune_div4_bias.sch : Bias, clock replica and enable of the prescaler} -400 -470 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -440 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=ibias}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=en}
C {opin.sym} -300 -120 0 0 {name=p2 lab=vbn}
C {opin.sym} -300 -80 0 0 {name=p3 lab=vrep}
C {opin.sym} -300 -40 0 0 {name=p4 lab=ok}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p6 lab=vss}
T {pin diode and mirrors} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPIN
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {50 uA at low overdrive} 80 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPREF
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdd}
T {1:1, feeds the tail reference} 280 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPREP
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 420 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=vrep}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vdd}
T {1:2, 25 uA into the replica} 480 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPOK
l=0.5u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 620 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=l15 lab=ok}
C {lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdd}
T {1:10, 5 uA pull-up of ok} 680 -230 0 0 0.2 0.2 {}
T {tail reference} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MEN
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l17 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=refs}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=vss}
T {under 5 mV drop at full VGS, opens the reference} 80 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MREF
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 220 30 0 1 {name=l22 lab=vbn}
C {lab_pin.sym} 220 90 0 1 {name=l23 lab=refs}
C {lab_pin.sym} 220 60 0 1 {name=l24 lab=vss}
T {unit of every tail} 280 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=vbn}
C {lab_pin.sym} 420 90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l28 lab=vss}
T {holds the tails off} 480 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 60 0 0 {name=CVBN
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 30 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 600 90 0 1 {name=l30 lab=vss}
T {150 fF, quiets tail kicks} 680 30 0 0 0.2 0.2 {}
T {clock bias replica} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MREP
l=0.18u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l31 lab=vrep}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=vrep}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=repl}
C {lab_pin.sym} 20 260 0 1 {name=l34 lab=vss}
T {clock device at its balanced density} 80 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=RREP
w=0.5e-6
l=22e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 230 0 1 {name=l35 lab=repl}
C {lab_pin.sym} 200 290 0 1 {name=l36 lab=vss}
T {11.6 kohm, sets the tail VDS near 0.27 V} 280 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 0 {name=CREP
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 230 0 1 {name=l37 lab=vrep}
C {lab_pin.sym} 400 290 0 1 {name=l38 lab=vss}
T {150 fF, holds the clock bias against kickback} 480 230 0 0 0.2 0.2 {}
T {enable and bias detect} 0 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPENB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l39 lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=enb}
C {lab_pin.sym} 20 460 0 1 {name=l42 lab=vdd}
T {small inverter, drives one gate} 80 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNENB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 180 460 0 0 {name=l43 lab=en}
C {lab_pin.sym} 220 430 0 1 {name=l44 lab=enb}
C {lab_pin.sym} 220 490 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MNOK
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 380 460 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 420 430 0 1 {name=l48 lab=ok}
C {lab_pin.sym} 420 490 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 420 460 0 1 {name=l50 lab=vss}
T {weaker than MPOK, wins once the pin floats to vdd} 480 430 0 0 0.2 0.2 {}
