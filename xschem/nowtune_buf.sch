v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -560 -540 0 0 0.3 0.3 {}
T {nowtune_buf.sch : AC-coupled PMOS source-follower buffer} -560 -510 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -560 -480 0 0 0.3 0.3 {}
C {ipin.sym} -560 0 0 0 {name=p0 lab=inp}
C {ipin.sym} 560 0 0 1 {name=p1 lab=inn}
C {opin.sym} -80 -80 0 0 {name=p2 lab=outp}
C {opin.sym} 80 -80 0 1 {name=p3 lab=outn}
C {iopin.sym} -560 -380 0 1 {name=p4 lab=vdd}
C {iopin.sym} -560 200 0 1 {name=p5 lab=vss}
C {iopin.sym} 20 -140 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -330 0 0 {name=MPOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {pulls the mirror gates to vdd at en0 = 0: off current} 240 -350 0 0 0.2 0.2 {layer=4}
C {ipin.sym} -560 -330 0 0 {name=p7 lab=en0}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=en0}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -260 0 0 {name=MPIN
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -260 0 1 {name=MSRCP
l=0.5u
w=48u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -260 0 0 {name=MSRCN
l=0.5u
w=48u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 0 0 0 {name=MFOLP
l=0.13u
w=30u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 1 {name=MFOLN
l=0.13u
w=30u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -420 0 3 0 {name=CCPLP
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 0 1 1 {name=CCPLN
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -320 60 0 1 {name=RBIASP
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rhigh.sym} 320 60 0 0 {name=RBIASN
w=0.5e-6
l=17e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_wire.sym} -320 0 0 0 {name=l1 lab=gp}
C {lab_wire.sym} 320 0 0 1 {name=l2 lab=gn}
T {two 2u/0.5u units, 50 uA} 40 -350 0 0 0.2 0.2 {}
T {12x the pin, 0.6 mA; small units keep
drain cap on outp and off-state leakage low} -540 -350 0 0 0.2 0.2 {}
T {as MSRCP} 290 -300 0 0 0.2 0.2 {}
T {VSG 0.65 V at 0.6 mA; wider adds
gate-drain overlap on the tank} -180 55 0 0 0.2 0.2 {}
T {as MFOLP} 110 55 0 0 0.2 0.2 {}
T {150 fF, 8x the gate node; bottom
plate on the gate side} -540 -80 0 0 0.2 0.2 {}
T {as CCPLP} 400 -80 0 0 0.2 0.2 {}
T {50 kOhm keeps the tank's
Q loss under 1 %} -300 120 0 0 0.2 0.2 {}
T {as RBIASP} 340 120 0 0 0.2 0.2 {}
T {PMOS followers with the n-well on the source: no body effect, and their
current sources mirror straight from the pin diode. Gates idle at vss, so
the outputs sit one VSG up (0.53 to 0.72 V over corners).} -560 260 0 0 0.2 0.2 {}
N 0 -260 10 -260 {}
N 10 -260 10 -290 {}
N 10 -290 0 -290 {}
N 0 -290 0 -380 {}
N -200 -260 -210 -260 {}
N -210 -260 -210 -290 {}
N -210 -290 -200 -290 {}
N -200 -290 -200 -380 {}
N 200 -260 210 -260 {}
N 210 -260 210 -290 {}
N 210 -290 200 -290 {}
N 200 -290 200 -380 {}
N -560 -380 -200 -380 {}
N -200 -380 0 -380 {}
N 0 -380 100 -380 {}
N 100 -380 200 -380 {}
N -160 -260 -100 -260 {}
N -100 -260 -40 -260 {}
N 0 -230 0 -180 {}
N -100 -180 0 -180 {}
N 0 -180 100 -180 {}
N -100 -180 -100 -260 {}
N 100 -180 100 -260 {}
N 100 -260 160 -260 {}
N 0 -180 0 -140 {}
N 0 -140 20 -140 {}
N -200 0 -190 0 {}
N -190 0 -190 -30 {}
N -190 -30 -200 -30 {}
N -200 -230 -200 -80 {}
N -200 -80 -200 -30 {}
N -200 30 -200 200 {}
N 200 0 190 0 {}
N 190 0 190 -30 {}
N 190 -30 200 -30 {}
N 200 -230 200 -80 {}
N 200 -80 200 -30 {}
N 200 30 200 200 {}
N -200 -80 -80 -80 {}
N 200 -80 80 -80 {}
N -560 0 -450 0 {}
N 450 0 560 0 {}
N -390 0 -320 0 {}
N -320 0 -240 0 {}
N 240 0 320 0 {}
N 320 0 390 0 {}
N -320 0 -320 30 {}
N 320 0 320 30 {}
N -320 90 -320 200 {}
N 320 90 320 200 {}
N -560 200 -320 200 {}
N -320 200 -200 200 {}
N -200 200 200 200 {}
N 200 200 320 200 {}
N 100 -380 100 -360 {}
N 100 -330 110 -330 {}
N 110 -330 110 -360 {}
N 110 -360 100 -360 {}
N 100 -300 100 -260 {}
N 20 -330 60 -330 {}
