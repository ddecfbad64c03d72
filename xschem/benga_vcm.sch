v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
N -400 -700 -360 -700 {lab=vdd}
C {lab_pin.sym} -360 -700 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=vss}
N -400 -660 -360 -660 {lab=vss}
C {lab_pin.sym} -360 -660 0 1 {name=l4 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=on}
N -400 -620 -360 -620 {lab=on}
C {lab_pin.sym} -360 -620 0 1 {name=l6 sig_type=std_logic lab=on}
C {ipin.sym} -400 -580 0 0 {name=p7 lab=on_n}
N -400 -580 -360 -580 {lab=on_n}
C {lab_pin.sym} -360 -580 0 1 {name=l8 sig_type=std_logic lab=on_n}
C {opin.sym} -400 -540 0 0 {name=p9 lab=vcm}
N -400 -540 -360 -540 {lab=vcm}
C {lab_pin.sym} -360 -540 0 1 {name=l10 sig_type=std_logic lab=vcm}
T {DIVIDER} 40 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MT
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 -700 -40 -700 {lab=on_n}
C {lab_pin.sym} -40 -700 0 0 {name=l11 sig_type=std_logic lab=on_n}
N 20 -730 20 -760 {lab=vdd}
C {lab_pin.sym} 20 -760 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 20 -670 20 -640 {lab=rtop}
C {lab_pin.sym} 20 -640 0 1 {name=l13 sig_type=std_logic lab=rtop}
N 20 -700 90 -700 {lab=vdd}
C {lab_pin.sym} 90 -700 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {0.9 kOhm at ss, 0.1% of the divider} -60 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -700 0 0 {name=R1
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N 300 -730 300 -760 {lab=rtop}
C {lab_pin.sym} 300 -760 0 1 {name=l15 sig_type=std_logic lab=rtop}
N 300 -670 300 -640 {lab=a1}
C {lab_pin.sym} 300 -640 0 1 {name=l16 sig_type=std_logic lab=a1}
T {unit, 100 kOhm, 5 over 3 sets 0.375} 240 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -700 0 0 {name=R2
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N 500 -730 500 -760 {lab=a1}
C {lab_pin.sym} 500 -760 0 1 {name=l17 sig_type=std_logic lab=a1}
N 500 -670 500 -640 {lab=a2}
C {lab_pin.sym} 500 -640 0 1 {name=l18 sig_type=std_logic lab=a2}
C {sg13g2_pr/rppd.sym} 700 -700 0 0 {name=R3
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N 700 -730 700 -760 {lab=a2}
C {lab_pin.sym} 700 -760 0 1 {name=l19 sig_type=std_logic lab=a2}
N 700 -670 700 -640 {lab=a3}
C {lab_pin.sym} 700 -640 0 1 {name=l20 sig_type=std_logic lab=a3}
C {sg13g2_pr/rppd.sym} 900 -700 0 0 {name=R4
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N 900 -730 900 -760 {lab=a3}
C {lab_pin.sym} 900 -760 0 1 {name=l21 sig_type=std_logic lab=a3}
N 900 -670 900 -640 {lab=a4}
C {lab_pin.sym} 900 -640 0 1 {name=l22 sig_type=std_logic lab=a4}
C {sg13g2_pr/rppd.sym} 300 -440 0 0 {name=R5
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N 300 -470 300 -500 {lab=a4}
C {lab_pin.sym} 300 -500 0 1 {name=l23 sig_type=std_logic lab=a4}
N 300 -410 300 -380 {lab=vcm}
C {lab_pin.sym} 300 -380 0 1 {name=l24 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 500 -440 0 0 {name=R6
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N 500 -470 500 -500 {lab=vcm}
C {lab_pin.sym} 500 -500 0 1 {name=l25 sig_type=std_logic lab=vcm}
N 500 -410 500 -380 {lab=b1}
C {lab_pin.sym} 500 -380 0 1 {name=l26 sig_type=std_logic lab=b1}
C {sg13g2_pr/rppd.sym} 700 -440 0 0 {name=R7
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N 700 -470 700 -500 {lab=b1}
C {lab_pin.sym} 700 -500 0 1 {name=l27 sig_type=std_logic lab=b1}
N 700 -410 700 -380 {lab=b2}
C {lab_pin.sym} 700 -380 0 1 {name=l28 sig_type=std_logic lab=b2}
C {sg13g2_pr/rppd.sym} 900 -440 0 0 {name=R8
w=0.5u
l=97u
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
N 900 -470 900 -500 {lab=b2}
C {lab_pin.sym} 900 -500 0 1 {name=l29 sig_type=std_logic lab=b2}
N 900 -410 900 -380 {lab=vss}
C {lab_pin.sym} 900 -380 0 1 {name=l30 sig_type=std_logic lab=vss}
T {PULL-DOWN AND DECOUPLING} 1140 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -700 0 0 {name=MD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -700 1100 -700 {lab=on_n}
C {lab_pin.sym} 1100 -700 0 0 {name=l31 sig_type=std_logic lab=on_n}
N 1160 -730 1160 -760 {lab=vcm}
C {lab_pin.sym} 1160 -760 0 1 {name=l32 sig_type=std_logic lab=vcm}
N 1160 -670 1160 -640 {lab=vss}
C {lab_pin.sym} 1160 -640 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1160 -700 1230 -700 {lab=vss}
C {lab_pin.sym} 1230 -700 0 1 {name=l34 sig_type=std_logic lab=vss}
T {min L, least leakage from vcm} 1080 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 -440 0 0 {name=C1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
N 1140 -470 1140 -500 {lab=vcm}
C {lab_pin.sym} 1140 -500 0 1 {name=l35 sig_type=std_logic lab=vcm}
N 1140 -410 1140 -380 {lab=vss}
C {lab_pin.sym} 1140 -380 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 pF, bottom plate on vss} 1080 -365 0 0 0.2 0.2 {}
C {capa.sym} 1400 -440 0 0 {name=C2
m=1
value=30f}
N 1400 -470 1400 -500 {lab=vcm}
C {lab_pin.sym} 1400 -500 0 1 {name=l37 sig_type=std_logic lab=vcm}
N 1400 -410 1400 -380 {lab=vss}
C {lab_pin.sym} 1400 -380 0 1 {name=l38 sig_type=std_logic lab=vss}
T {estimated wire load} 1340 -365 0 0 0.2 0.2 {}
