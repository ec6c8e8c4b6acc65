v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -700 -520 0 0 0.3 0.3 {}
T {nowtune_buf.sch : AC-coupled PMOS source-follower buffer} -700 -490 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -700 -460 0 0 0.3 0.3 {}
C {ipin.sym} -700 -380 0 0 {name=p0 lab=inp}
C {ipin.sym} -700 -340 0 0 {name=p1 lab=inn}
C {opin.sym} -600 -380 0 0 {name=p2 lab=outp}
C {opin.sym} -600 -340 0 0 {name=p3 lab=outn}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=vss}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=ibias}
T {PMOS followers with the n-well on the source: no body effect, and their
current sources mirror straight from the pin diode. Gates idle at vss, so
the outputs sit one VSG up (0.53 to 0.72 V over corners).} -700 -150 0 0 0.2 0.2 {}

T {pin diode and current sources} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MPIN
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -280 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} -280 -300 0 1 {name=l4 lab=vdd}
T {two 2u/0.5u units, 50 uA} -300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MSRCP
l=0.5u
w=48u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
T {12x the pin, 0.6 mA; small units keep
drain cap on outp and off-state leakage low} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MSRCN
l=0.5u
w=48u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 420 -330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=vdd}
T {as MSRCP} 400 -240 0 0 0.2 0.2 {}

T {followers} -400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MFOLP
l=0.13u
w=30u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=outp}
T {VSG 0.65 V at 0.6 mA; wider adds
gate-drain overlap on the tank} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MFOLN
l=0.13u
w=30u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=outn}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=outn}
T {as MFOLP} 460 -20 0 0 0.2 0.2 {}

T {input coupling and gate bias} -400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=CCPLP
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l21 lab=inp}
C {lab_pin.sym} -200 230 0 0 {name=l22 lab=gp}
T {150 fF, 8x the gate node; bottom
plate on the gate side} -170 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RBIASP
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 170 0 0 {name=l23 lab=gp}
C {lab_pin.sym} 0 230 0 0 {name=l24 lab=vss}
T {50 kOhm keeps the tank's
Q loss under 1 %} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CCPLN
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 200 230 0 0 {name=l26 lab=gn}
T {as CCPLP} 230 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RBIASN
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 170 0 0 {name=l27 lab=gn}
C {lab_pin.sym} 400 230 0 0 {name=l28 lab=vss}
T {as RBIASP} 430 190 0 0 0.2 0.2 {}
