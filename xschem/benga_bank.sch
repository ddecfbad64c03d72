v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=p}
N -400 -500 -360 -500 {lab=p}
C {lab_pin.sym} -360 -500 0 1 {name=l2 sig_type=std_logic lab=p}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=n}
N -400 -460 -360 -460 {lab=n}
C {lab_pin.sym} -360 -460 0 1 {name=l4 sig_type=std_logic lab=n}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=bank}
N -400 -420 -360 -420 {lab=bank}
C {lab_pin.sym} -360 -420 0 1 {name=l6 sig_type=std_logic lab=bank}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=clear}
N -400 -380 -360 -380 {lab=clear}
C {lab_pin.sym} -360 -380 0 1 {name=l8 sig_type=std_logic lab=clear}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=vss}
N -400 -340 -360 -340 {lab=vss}
C {lab_pin.sym} -360 -340 0 1 {name=l10 sig_type=std_logic lab=vss}
T {SERIES SWITCHES} -40 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MSP
l=0.18u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -500 -40 -500 {lab=bank}
C {lab_pin.sym} -40 -500 0 0 {name=l11 sig_type=std_logic lab=bank}
N 20 -530 20 -560 {lab=p}
C {lab_pin.sym} 20 -560 0 1 {name=l12 sig_type=std_logic lab=p}
N 20 -470 20 -440 {lab=t1}
C {lab_pin.sym} 20 -440 0 1 {name=l13 sig_type=std_logic lab=t1}
N 20 -500 90 -500 {lab=vss}
C {lab_pin.sym} 90 -500 0 1 {name=l14 sig_type=std_logic lab=vss}
T {under 0.8 kOhm at ss with the node at 0.53 V, L=0.18u needs the least gate area} -60 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MSN
l=0.18u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 -240 -40 -240 {lab=bank}
C {lab_pin.sym} -40 -240 0 0 {name=l15 sig_type=std_logic lab=bank}
N 20 -270 20 -300 {lab=n}
C {lab_pin.sym} 20 -300 0 1 {name=l16 sig_type=std_logic lab=n}
N 20 -210 20 -180 {lab=t2}
C {lab_pin.sym} 20 -180 0 1 {name=l17 sig_type=std_logic lab=t2}
N 20 -240 90 -240 {lab=vss}
C {lab_pin.sym} 90 -240 0 1 {name=l18 sig_type=std_logic lab=vss}
T {as MSP} -60 -165 0 0 0.2 0.2 {}
T {MIM HALVES} 340 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=C1
model=cap_cmim
w=w
l=l
m=1
spiceprefix=X}
N 400 -530 400 -560 {lab=t1}
C {lab_pin.sym} 400 -560 0 1 {name=l19 sig_type=std_logic lab=t1}
N 400 -470 400 -440 {lab=t2}
C {lab_pin.sym} 400 -440 0 1 {name=l20 sig_type=std_logic lab=t2}
T {top plate on t1} 340 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -500 0 0 {name=C2
model=cap_cmim
w=w
l=l
m=1
spiceprefix=X}
N 640 -530 640 -560 {lab=t2}
C {lab_pin.sym} 640 -560 0 1 {name=l21 sig_type=std_logic lab=t2}
N 640 -470 640 -440 {lab=t1}
C {lab_pin.sym} 640 -440 0 1 {name=l22 sig_type=std_logic lab=t1}
T {top plate on t2, both plates see the same parasitics} 580 -425 0 0 0.2 0.2 {}
T {CLEAR} 340 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MCL1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -120 360 -120 {lab=clear}
C {lab_pin.sym} 360 -120 0 0 {name=l23 sig_type=std_logic lab=clear}
N 420 -150 420 -180 {lab=t1}
C {lab_pin.sym} 420 -180 0 1 {name=l24 sig_type=std_logic lab=t1}
N 420 -90 420 -60 {lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -120 0 0 {name=MCL2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -120 600 -120 {lab=clear}
C {lab_pin.sym} 600 -120 0 0 {name=l40 sig_type=std_logic lab=clear}
N 660 -150 660 -180 {lab=t2}
C {lab_pin.sym} 660 -180 0 1 {name=l41 sig_type=std_logic lab=t2}
N 660 -90 660 -60 {lab=vss}
C {lab_pin.sym} 660 -60 0 1 {name=l42 sig_type=std_logic lab=vss}
N 660 -120 730 -120 {lab=vss}
C {lab_pin.sym} 730 -120 0 1 {name=l43 sig_type=std_logic lab=vss}
N 420 -120 490 -120 {lab=vss}
C {lab_pin.sym} 490 -120 0 1 {name=l26 sig_type=std_logic lab=vss}
T {hold both plates at vss out of circuit, so no node floats, min size} 340 -45 0 0 0.2 0.2 {}
C {capa.sym} 900 -500 0 0 {name=CW1
m=1
value=5f}
N 900 -530 900 -560 {lab=t1}
C {lab_pin.sym} 900 -560 0 1 {name=l27 sig_type=std_logic lab=t1}
N 900 -470 900 -440 {lab=vss}
C {lab_pin.sym} 900 -440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {estimated wire load} 840 -425 0 0 0.2 0.2 {}
C {capa.sym} 1100 -500 0 0 {name=CW2
m=1
value=5f}
N 1100 -530 1100 -560 {lab=t2}
C {lab_pin.sym} 1100 -560 0 1 {name=l29 sig_type=std_logic lab=t2}
N 1100 -470 1100 -440 {lab=vss}
C {lab_pin.sym} 1100 -440 0 1 {name=l30 sig_type=std_logic lab=vss}
T {estimated wire load} 1040 -425 0 0 0.2 0.2 {}
C {capa.sym} 1300 -500 0 0 {name=CW3
m=1
value=5f}
N 1300 -530 1300 -560 {lab=p}
C {lab_pin.sym} 1300 -560 0 1 {name=l31 sig_type=std_logic lab=p}
N 1300 -470 1300 -440 {lab=vss}
C {lab_pin.sym} 1300 -440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {estimated wire load} 1240 -425 0 0 0.2 0.2 {}
C {capa.sym} 1500 -500 0 0 {name=CW4
m=1
value=5f}
N 1500 -530 1500 -560 {lab=n}
C {lab_pin.sym} 1500 -560 0 1 {name=l33 sig_type=std_logic lab=n}
N 1500 -470 1500 -440 {lab=vss}
C {lab_pin.sym} 1500 -440 0 1 {name=l34 sig_type=std_logic lab=vss}
T {estimated wire load} 1440 -425 0 0 0.2 0.2 {}
