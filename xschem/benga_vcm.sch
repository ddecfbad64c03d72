v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1000 -100 0 1 {name=p3 lab=vss}
C {ipin.sym} -100 -840 0 0 {name=p5 lab=on}
C {ipin.sym} -100 -900 0 0 {name=p7 lab=on_n}
C {opin.sym} -1000 -420 0 1 {name=p9 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -900 0 0 {name=MT
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -780 0 0 {name=R1
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R2
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 0 -620 0 0 {name=R3
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 0 -540 0 0 {name=R4
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=R5
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=R6
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R7
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 0 -220 0 0 {name=R8
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -200 0 1 {name=MD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -900 -200 0 0 {name=C1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {capa.sym} -700 -200 0 0 {name=C2
m=1
value=30f}
T {DIVIDER} -60 -1100 0 0 0.3 0.3 {}
N 0 -1000 0 -930 {lab=vdd}
N -40 -900 -100 -900 {lab=on_n}
N 0 -900 100 -900 {lab=vdd}
N 100 -900 100 -1000 {lab=vdd}
T {0.9 kOhm at ss, 0.1% of the divider} 130 -906 0 0 0.2 0.2 {}
N 0 -870 0 -810 {lab=rtop}
C {lab_wire.sym} 0 -840 0 0 {name=l1 sig_type=std_logic lab=rtop}
N 0 -750 0 -730 {lab=a1}
C {lab_wire.sym} 0 -740 0 0 {name=l2 sig_type=std_logic lab=a1}
N 0 -670 0 -650 {lab=a2}
C {lab_wire.sym} 0 -660 0 0 {name=l3 sig_type=std_logic lab=a2}
N 0 -590 0 -570 {lab=a3}
C {lab_wire.sym} 0 -580 0 0 {name=l4 sig_type=std_logic lab=a3}
N 0 -510 0 -490 {lab=a4}
C {lab_wire.sym} 0 -500 0 0 {name=l5 sig_type=std_logic lab=a4}
N 0 -430 0 -420 {lab=vcm}
N 0 -420 0 -410 {lab=vcm}
N 0 -350 0 -330 {lab=b1}
C {lab_wire.sym} 0 -340 0 0 {name=l6 sig_type=std_logic lab=b1}
N 0 -270 0 -250 {lab=b2}
C {lab_wire.sym} 0 -260 0 0 {name=l7 sig_type=std_logic lab=b2}
N 0 -190 0 -100 {lab=vss}
T {unit, 100 kOhm, 5 over 3 sets 0.375} -30 -786 0 1 0.2 0.2 {}
N 0 -420 -300 -420 {lab=vcm}
N -300 -420 -700 -420 {lab=vcm}
N -700 -420 -900 -420 {lab=vcm}
N -900 -420 -1000 -420 {lab=vcm}
C {lab_wire.sym} -60 -420 0 1 {name=l8 sig_type=std_logic lab=vcm}
T {~0.45 V at tt} -110 -410 0 0 0.18 0.18 {}
T {PULL-DOWN AND DECOUPLING} -1000 -520 0 0 0.3 0.3 {}
N -300 -420 -300 -230 {lab=vcm}
N -300 -170 -300 -100 {lab=vss}
N -260 -200 -220 -200 {lab=on_n}
C {lab_pin.sym} -220 -200 0 1 {name=l9 sig_type=std_logic lab=on_n}
N -300 -200 -400 -200 {lab=vss}
N -400 -200 -400 -100 {lab=vss}
T {min L, least leakage from vcm} -430 -206 0 1 0.2 0.2 {}
N -900 -420 -900 -230 {lab=vcm}
N -900 -170 -900 -100 {lab=vss}
T {2 pF, bottom plate on vss} -885 -150 0 0 0.2 0.2 {}
N -700 -420 -700 -230 {lab=vcm}
N -700 -170 -700 -100 {lab=vss}
T {estimated wire load} -685 -150 0 0 0.2 0.2 {}
N -100 -1000 0 -1000 {lab=vdd}
N 0 -1000 100 -1000 {lab=vdd}
N -1000 -100 -900 -100 {lab=vss}
N -900 -100 -700 -100 {lab=vss}
N -700 -100 -400 -100 {lab=vss}
N -400 -100 -300 -100 {lab=vss}
N -300 -100 0 -100 {lab=vss}
