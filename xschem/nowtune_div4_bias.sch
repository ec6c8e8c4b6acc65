v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -700 -480 0 0 0.3 0.3 {}
T {nowtune_div4_bias.sch : Bias, clock replica and enable of the prescaler} -700 -450 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -700 -420 0 0 0.3 0.3 {}
C {ipin.sym} -320 -140 0 0 {name=p0 lab=ibias}
C {ipin.sym} -700 200 0 0 {name=p1 lab=en}
C {opin.sym} 220 -80 0 0 {name=p2 lab=vbn}
C {opin.sym} 640 -80 0 0 {name=p3 lab=vrep}
C {opin.sym} 920 -40 0 0 {name=p4 lab=ok}
C {iopin.sym} -700 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -700 260 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -200 0 0 {name=MPENB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 120 0 0 {name=MNENB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} -500 60 0 1 {name=l1 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -310 0 0 {name=MPOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {pulls the mirror gates to vdd at en = 0: off current} -470 -400 0 0 0.2 0.2 {layer=4}
C {lab_pin.sym} -420 -310 0 0 {name=l6 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -200 0 0 {name=MPIN
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=MPREF
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=MPREP
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -200 0 0 {name=MPOK
l=0.5u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 60 0 0 {name=MOFF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MREF
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MEN
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=CVBN
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_wire.sym} 0 60 0 0 {name=l2 lab=refs}
C {lab_pin.sym} 0 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MREP
l=0.18u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=RREP
w=0.5e-6
l=22e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CREP
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_wire.sym} 400 60 0 0 {name=l4 lab=repl}
C {lab_pin.sym} 400 0 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 120 0 0 {name=MNOK
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {small inverter,
drives one gate} -680 -120 0 0 0.2 0.2 {}
T {50 uA at low overdrive} -170 -160 0 0 0.2 0.2 {}
T {1:1, feeds the
tail reference} 30 -160 0 0 0.2 0.2 {}
T {1:2, 25 uA into
the replica} 430 -160 0 0 0.2 0.2 {}
T {1:10, 5 uA
pull-up of ok} 790 -160 0 0 0.2 0.2 {}
T {holds the tails off} -260 110 0 0 0.2 0.2 {}
T {unit of every tail} 30 45 0 0 0.2 0.2 {}
T {under 5 mV drop at full VGS,
opens the reference} 50 150 0 0 0.2 0.2 {}
T {150 fF, quiets
tail kicks} 165 40 0 0 0.2 0.2 {}
T {clock device at its
balanced density} 420 45 0 0 0.2 0.2 {}
T {11.6 kohm, sets the
tail VDS near 0.27 V} 420 170 0 0 0.2 0.2 {}
T {150 fF, holds the clock
bias against kickback} 575 40 0 0 0.2 0.2 {}
T {weaker than MPOK, wins once
the pin floats to vdd} 790 185 0 0 0.2 0.2 {}
N -500 -200 -490 -200 {}
N -490 -200 -490 -230 {}
N -490 -230 -500 -230 {}
N -500 -230 -500 -340 {}
N -500 120 -490 120 {}
N -490 120 -490 150 {}
N -490 150 -500 150 {}
N -500 150 -500 260 {}
N -560 -200 -560 120 {}
N -560 120 -560 200 {}
N -560 -200 -540 -200 {}
N -560 120 -540 120 {}
N -500 -170 -500 60 {}
N -500 60 -500 90 {}
N -200 -200 -190 -200 {}
N -190 -200 -190 -230 {}
N -190 -230 -200 -230 {}
N -200 -230 -200 -340 {}
N 0 -200 10 -200 {}
N 10 -200 10 -230 {}
N 10 -230 0 -230 {}
N 0 -230 0 -340 {}
N 400 -200 410 -200 {}
N 410 -200 410 -230 {}
N 410 -230 400 -230 {}
N 400 -230 400 -340 {}
N 760 -200 770 -200 {}
N 770 -200 770 -230 {}
N 770 -230 760 -230 {}
N 760 -230 760 -340 {}
N -240 -200 -240 -280 {}
N -40 -200 -40 -280 {}
N 360 -200 360 -280 {}
N 720 -200 720 -280 {}
N -240 -280 -40 -280 {}
N -40 -280 360 -280 {}
N 360 -280 720 -280 {}
N -200 -170 -200 -140 {}
N -320 -140 -260 -140 {}
N -260 -140 -200 -140 {}
N -260 -140 -260 -200 {}
N -260 -200 -240 -200 {}
N -200 60 -190 60 {}
N -190 60 -190 90 {}
N -190 90 -200 90 {}
N -200 90 -200 260 {}
N -500 60 -240 60 {}
N 0 -170 0 -80 {}
N 0 -80 0 -60 {}
N 0 -60 0 -30 {}
N 0 -60 -60 -60 {}
N -60 -60 -60 0 {}
N -60 0 -40 0 {}
N -200 30 -200 -80 {}
N -200 -80 0 -80 {}
N 0 -80 150 -80 {}
N 150 -80 220 -80 {}
N 150 -30 150 -80 {}
N 150 30 150 260 {}
N 0 30 0 60 {}
N 0 60 0 90 {}
N 0 120 10 120 {}
N 10 120 10 150 {}
N 10 150 0 150 {}
N 0 150 0 260 {}
N -700 200 -560 200 {}
N -560 200 -60 200 {}
N -60 200 -60 120 {}
N -60 120 -40 120 {}
N 400 -170 400 -80 {}
N 400 -80 400 -60 {}
N 400 -60 400 -30 {}
N 400 -60 340 -60 {}
N 340 -60 340 0 {}
N 340 0 360 0 {}
N 400 -80 560 -80 {}
N 560 -80 640 -80 {}
N 560 -30 560 -80 {}
N 560 30 560 260 {}
N 400 30 400 60 {}
N 400 60 400 90 {}
N 400 150 400 260 {}
N 720 -200 700 -200 {}
N 700 -200 700 120 {}
N 700 120 720 120 {}
N 760 -170 760 -40 {}
N 760 -40 760 90 {}
N 760 -40 920 -40 {}
N 760 120 770 120 {}
N 770 120 770 150 {}
N 770 150 760 150 {}
N 760 150 760 260 {}
N -700 -340 -500 -340 {}
N -500 -340 -360 -340 {}
N -360 -340 -200 -340 {}
N -200 -340 0 -340 {}
N 0 -340 400 -340 {}
N 400 -340 760 -340 {}
N -700 260 -500 260 {}
N -500 260 -200 260 {}
N -200 260 0 260 {}
N 0 260 150 260 {}
N 150 260 400 260 {}
N 400 260 560 260 {}
N 560 260 760 260 {}
N -360 -280 -240 -280 {}
N -360 -310 -350 -310 {}
N -350 -310 -350 -340 {}
N -420 -310 -400 -310 {}
