v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -640 3 0 {name=p1 lab=p}
C {iopin.sym} 1200 -640 3 0 {name=p3 lab=n}
C {ipin.sym} 600 -600 1 0 {name=p5 lab=bank}
C {ipin.sym} 160 -110 3 0 {name=p7 lab=clear}
C {iopin.sym} -140 -40 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -520 0 1 {name=MSP
l=0.18u
w=12.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -520 0 0 {name=MSN
l=0.18u
w=12.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 360 -340 0 0 {name=C1
model=cap_cmim
w=w
l=l
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -340 2 1 {name=C2
model=cap_cmim
w=w
l=l
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -160 0 1 {name=MCL1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -160 0 0 {name=MCL2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {capa.sym} 1500 -150 0 0 {name=CW1
m=1
value=5f}
C {capa.sym} 1700 -150 0 0 {name=CW2
m=1
value=5f}
C {capa.sym} 1900 -150 0 0 {name=CW3
m=1
value=5f}
C {capa.sym} 2100 -150 0 0 {name=CW4
m=1
value=5f}
T {SERIES SWITCHES} -640 -720 0 0 0.3 0.3 {}
N 0 -550 0 -640 {lab=p}
N 1200 -550 1200 -640 {lab=n}
N 40 -520 600 -520 {lab=bank}
N 600 -520 1160 -520 {lab=bank}
N 600 -520 600 -600 {lab=bank}
N 0 -520 -100 -520 {lab=vss}
N -100 -520 -100 -160 {lab=vss}
N -100 -160 -100 -40 {lab=vss}
N 1200 -520 1300 -520 {lab=vss}
N 1300 -520 1300 -160 {lab=vss}
N 1300 -160 1300 -40 {lab=vss}
T {widened with the 1.25 scaling so the switch zero stays put, L=0.18u needs the least gate area} -130 -526 0 1 0.2 0.2 {}
T {as MSP} 1330 -526 0 0 0.2 0.2 {}
T {MIM HALVES} 240 -480 0 0 0.3 0.3 {}
N 0 -490 0 -420 {lab=t1}
N 0 -420 360 -420 {lab=t1}
N 360 -420 760 -420 {lab=t1}
C {lab_wire.sym} 60 -420 0 1 {name=l1 sig_type=std_logic lab=t1}
N 360 -420 360 -370 {lab=t1}
N 760 -420 760 -370 {lab=t1}
N 360 -310 360 -260 {lab=t2}
N 760 -310 760 -260 {lab=t2}
N 360 -260 760 -260 {lab=t2}
N 760 -260 1200 -260 {lab=t2}
C {lab_wire.sym} 1120 -260 0 1 {name=l2 sig_type=std_logic lab=t2}
N 1200 -490 1200 -260 {lab=t2}
T {top plate on t1} 375 -300 0 0 0.2 0.2 {}
T {top plate on t2, both plates see the same parasitics} 775 -300 0 0 0.2 0.2 {}
T {CLEAR} 240 -220 0 0 0.3 0.3 {}
N 0 -420 0 -190 {lab=t1}
N 1200 -260 1200 -190 {lab=t2}
N 0 -130 0 -40 {lab=vss}
N 1200 -130 1200 -40 {lab=vss}
N 0 -160 -100 -160 {lab=vss}
N 1200 -160 1300 -160 {lab=vss}
N 40 -160 160 -160 {lab=clear}
N 160 -160 1160 -160 {lab=clear}
N 160 -160 160 -110 {lab=clear}
T {hold both plates at vss out of circuit, so no node floats, min size} 240 -200 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 1440 -300 0 0 0.3 0.3 {}
N 1500 -180 1500 -220 {lab=t1}
C {lab_pin.sym} 1500 -220 3 0 {name=l3 sig_type=std_logic lab=t1}
N 1500 -120 1500 -40 {lab=vss}
T {estimated wire load} 1515 -100 0 0 0.2 0.2 {}
N 1700 -180 1700 -220 {lab=t2}
C {lab_pin.sym} 1700 -220 3 0 {name=l4 sig_type=std_logic lab=t2}
N 1700 -120 1700 -40 {lab=vss}
T {estimated wire load} 1715 -100 0 0 0.2 0.2 {}
N 1900 -180 1900 -220 {lab=p}
C {lab_pin.sym} 1900 -220 3 0 {name=l5 sig_type=std_logic lab=p}
N 1900 -120 1900 -40 {lab=vss}
T {estimated wire load} 1915 -100 0 0 0.2 0.2 {}
N 2100 -180 2100 -220 {lab=n}
C {lab_pin.sym} 2100 -220 3 0 {name=l6 sig_type=std_logic lab=n}
N 2100 -120 2100 -40 {lab=vss}
T {estimated wire load} 2115 -100 0 0 0.2 0.2 {}
N -140 -40 -100 -40 {lab=vss}
N -100 -40 0 -40 {lab=vss}
N 0 -40 1200 -40 {lab=vss}
N 1200 -40 1300 -40 {lab=vss}
N 1300 -40 1500 -40 {lab=vss}
N 1500 -40 1700 -40 {lab=vss}
N 1700 -40 1900 -40 {lab=vss}
N 1900 -40 2100 -40 {lab=vss}
