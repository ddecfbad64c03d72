v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -720 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -640 -720 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -700 -680 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -640 -680 0 1 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} -700 -640 0 0 {name=p3 lab=inp}
C {lab_pin.sym} -640 -640 0 1 {name=l3 sig_type=std_logic lab=inp}
C {ipin.sym} -700 -600 0 0 {name=p4 lab=inn}
C {lab_pin.sym} -640 -600 0 1 {name=l4 sig_type=std_logic lab=inn}
C {ipin.sym} -700 -560 0 0 {name=p5 lab=nb}
C {lab_pin.sym} -640 -560 0 1 {name=l5 sig_type=std_logic lab=nb}
C {ipin.sym} -700 -520 0 0 {name=p6 lab=fa}
C {lab_pin.sym} -640 -520 0 1 {name=l6 sig_type=std_logic lab=fa}
C {ipin.sym} -700 -480 0 0 {name=p7 lab=fb}
C {lab_pin.sym} -640 -480 0 1 {name=l7 sig_type=std_logic lab=fb}
C {ipin.sym} -700 -200 0 0 {name=p14 lab=on}
C {lab_pin.sym} -640 -200 0 1 {name=l100 sig_type=std_logic lab=on}
N -700 -200 -640 -200 {lab=on}
C {lab_pin.sym} -700 -440 0 0 {name=l8 sig_type=std_logic lab=ga}
C {opin.sym} -640 -440 0 0 {name=p8 lab=ga}
C {lab_pin.sym} -700 -400 0 0 {name=l9 sig_type=std_logic lab=gb}
C {opin.sym} -640 -400 0 0 {name=p9 lab=gb}
C {lab_pin.sym} -700 -360 0 0 {name=l10 sig_type=std_logic lab=tp}
C {opin.sym} -640 -360 0 0 {name=p10 lab=tp}
C {lab_pin.sym} -700 -320 0 0 {name=l11 sig_type=std_logic lab=tn}
C {opin.sym} -640 -320 0 0 {name=p11 lab=tn}
C {lab_pin.sym} -700 -280 0 0 {name=l12 sig_type=std_logic lab=sp}
C {opin.sym} -640 -280 0 0 {name=p12 lab=sp}
C {lab_pin.sym} -700 -240 0 0 {name=l13 sig_type=std_logic lab=sn}
C {opin.sym} -640 -240 0 0 {name=p13 lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -620 0 0 {name=M10A
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -480 0 0 {name=M8A
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -360 0 0 {name=M7A
l=4u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -240 0 1 {name=R7A
w=0.5u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 0 -300 0 0 {name=l14 sig_type=std_logic lab=ra}
C {lab_pin.sym} -80 -620 0 0 {name=l15 sig_type=std_logic lab=fa}
C {lab_pin.sym} -80 -480 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 -360 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} -80 -420 0 0 {name=l18 sig_type=std_logic lab=ga}
C {sg13g2_pr/rppd.sym} 200 -530 0 0 {name=R9A
w=0.5u
l=150u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 100 -560 0 0 {name=l19 sig_type=std_logic lab=xa}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -420 0 1 {name=M9A
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 200 -470 0 1 {name=l20 sig_type=std_logic lab=ya}
C {lab_pin.sym} 280 -420 0 1 {name=l21 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -620 0 1 {name=M10B
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -480 0 1 {name=M8B
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -360 0 1 {name=M7B
l=4u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 800 -240 0 0 {name=R7B
w=0.5u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 800 -300 0 1 {name=l22 sig_type=std_logic lab=rb}
C {lab_pin.sym} 880 -620 0 1 {name=l23 sig_type=std_logic lab=fb}
C {lab_pin.sym} 880 -480 0 1 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 880 -360 0 1 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 -420 0 1 {name=l26 sig_type=std_logic lab=gb}
C {sg13g2_pr/rppd.sym} 600 -530 0 1 {name=R9B
w=0.5u
l=150u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 700 -560 0 0 {name=l27 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -420 0 0 {name=M9B
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 600 -470 0 0 {name=l28 sig_type=std_logic lab=yb}
C {lab_pin.sym} 520 -420 0 0 {name=l29 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -620 0 0 {name=M11A
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -620 0 1 {name=M11B
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -620 0 0 {name=l30 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1380 -620 0 1 {name=l31 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1200 -500 0 0 {name=l32 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -620 0 0 {name=M11C
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -620 0 1 {name=M11D
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -620 0 0 {name=l33 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1880 -620 0 1 {name=l34 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1700 -500 0 0 {name=l35 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -620 0 0 {name=M12A
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -620 0 1 {name=M12B
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -620 0 0 {name=l36 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2380 -620 0 1 {name=l37 sig_type=std_logic lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -360 0 1 {name=M14A
l=8u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -360 0 1 {name=M13
l=8u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -360 0 0 {name=M14B
l=8u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1960 -240 0 0 {name=R14A
w=1u
l=24u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 1960 -300 0 1 {name=l38 sig_type=std_logic lab=rsa}
C {sg13g2_pr/rppd.sym} 2200 -240 0 0 {name=R13
w=1u
l=24u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 2200 -300 0 1 {name=l39 sig_type=std_logic lab=rd}
C {sg13g2_pr/rppd.sym} 2460 -240 0 1 {name=R14B
w=1u
l=24u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 2460 -300 0 0 {name=l40 sig_type=std_logic lab=rsb}
C {lab_wire.sym} 2100 -440 0 0 {name=l41 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1960 -450 0 0 {name=l42 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2460 -450 0 1 {name=l43 sig_type=std_logic lab=sn}
C {lab_pin.sym} -120 -720 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -140 0 0 {name=l45 sig_type=std_logic lab=vss}
C {capa.sym} -640 0 0 0 {name=C1
m=1
value=2f}
C {lab_pin.sym} -640 -60 0 1 {name=l46 sig_type=std_logic lab=ga}
C {capa.sym} -540 0 0 0 {name=C2
m=1
value=2f}
C {lab_pin.sym} -540 -60 0 1 {name=l47 sig_type=std_logic lab=gb}
C {capa.sym} -440 0 0 0 {name=C3
m=1
value=2f}
C {lab_pin.sym} -440 -60 0 1 {name=l48 sig_type=std_logic lab=xa}
C {capa.sym} -340 0 0 0 {name=C4
m=1
value=2f}
C {lab_pin.sym} -340 -60 0 1 {name=l49 sig_type=std_logic lab=xb}
C {capa.sym} -240 0 0 0 {name=C5
m=1
value=2f}
C {lab_pin.sym} -240 -60 0 1 {name=l50 sig_type=std_logic lab=nd}
C {lab_pin.sym} -680 60 0 0 {name=l51 sig_type=std_logic lab=vss}
T {FOLLOWERS AND SHAPERS} -120 -820 0 0 0.4 0.4 {}
T {follower feedback} -130 -650 0 1 0.25 0.25 {}
T {flipped follower
bulk to source} -130 -515 0 1 0.25 0.25 {}
T {one-unit sink
degenerated like the fold sinks} -130 -395 0 1 0.25 0.25 {}
T {cross-coupled shapers} 250 -360 0 0 0.25 0.25 {}
T {M9 adds tail current as the pair
starts to lose gm. R9 turns the
exponential into a soft rectifier.} 250 -320 0 0 0.22 0.22 {}
T {COPIES} 980 -820 0 0 0.4 0.4 {}
T {tail copies, half of M10} 1040 -780 0 0 0.25 0.25 {}
T {fold-sink copy} 2040 -780 0 0 0.25 0.25 {}
T {sink copies} 2560 -420 0 0 0.25 0.25 {}
T {Light degeneration keeps M14A and
M14B saturated at the peak adaptive
current. Four times the unit area
for matching.} 2560 -380 0 0 0.22 0.22 {}
T {ESTIMATED WIRE LOADS} -680 -130 0 0 0.4 0.4 {}
N -700 -720 -640 -720 {lab=vdd}
N -700 -680 -640 -680 {lab=vss}
N -700 -640 -640 -640 {lab=inp}
N -700 -600 -640 -600 {lab=inn}
N -700 -560 -640 -560 {lab=nb}
N -700 -520 -640 -520 {lab=fa}
N -700 -480 -640 -480 {lab=fb}
N -700 -440 -640 -440 {lab=ga}
N -700 -400 -640 -400 {lab=gb}
N -700 -360 -640 -360 {lab=tp}
N -700 -320 -640 -320 {lab=tn}
N -700 -280 -640 -280 {lab=sp}
N -700 -240 -640 -240 {lab=sn}
N 0 -720 0 -660 {lab=vdd}
N 0 -660 0 -650 {lab=vdd}
N 0 -620 10 -620 {lab=vdd}
N 10 -660 10 -620 {lab=vdd}
N 0 -660 10 -660 {lab=vdd}
N 0 -590 0 -560 {lab=xa}
N 0 -560 0 -520 {lab=xa}
N 0 -520 0 -510 {lab=xa}
N 0 -480 10 -480 {lab=xa}
N 10 -520 10 -480 {lab=xa}
N 0 -520 10 -520 {lab=xa}
N 0 -450 0 -420 {lab=ga}
N 0 -420 0 -390 {lab=ga}
N 0 -330 0 -300 {lab=ra}
N 0 -300 0 -270 {lab=ra}
N 0 -210 0 -140 {lab=vss}
N 0 -360 10 -360 {lab=vss}
N 10 -360 10 -320 {lab=vss}
N 10 -320 20 -320 {lab=vss}
N 20 -320 20 -140 {lab=vss}
N -80 -620 -40 -620 {lab=fa}
N -80 -480 -40 -480 {lab=inp}
N -80 -360 -40 -360 {lab=nb}
N -80 -420 0 -420 {lab=ga}
N 0 -560 100 -560 {lab=xa}
N 100 -560 200 -560 {lab=xa}
N 200 -500 200 -470 {lab=ya}
N 200 -470 200 -460 {lab=ya}
N 200 -460 200 -450 {lab=ya}
N 190 -420 200 -420 {lab=ya}
N 190 -460 190 -420 {lab=ya}
N 190 -460 200 -460 {lab=ya}
N 200 -390 200 -330 {lab=za}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -300 0 0 {name=MS9A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -300 0 0 {name=l110 sig_type=std_logic lab=on}
C {lab_pin.sym} 200 -300 0 1 {name=l111 sig_type=std_logic lab=vss}
N 200 -270 200 -140 {lab=vss}
N 240 -420 280 -420 {lab=inn}
N 800 -720 800 -660 {lab=vdd}
N 800 -660 800 -650 {lab=vdd}
N 790 -620 800 -620 {lab=vdd}
N 790 -660 790 -620 {lab=vdd}
N 790 -660 800 -660 {lab=vdd}
N 800 -590 800 -560 {lab=xb}
N 800 -560 800 -520 {lab=xb}
N 800 -520 800 -510 {lab=xb}
N 790 -480 800 -480 {lab=xb}
N 790 -520 790 -480 {lab=xb}
N 790 -520 800 -520 {lab=xb}
N 800 -450 800 -420 {lab=gb}
N 800 -420 800 -390 {lab=gb}
N 800 -330 800 -300 {lab=rb}
N 800 -300 800 -270 {lab=rb}
N 800 -210 800 -140 {lab=vss}
N 790 -360 800 -360 {lab=vss}
N 790 -360 790 -320 {lab=vss}
N 780 -320 790 -320 {lab=vss}
N 780 -320 780 -140 {lab=vss}
N 840 -620 880 -620 {lab=fb}
N 840 -480 880 -480 {lab=inn}
N 840 -360 880 -360 {lab=nb}
N 800 -420 880 -420 {lab=gb}
N 600 -560 700 -560 {lab=xb}
N 700 -560 800 -560 {lab=xb}
N 600 -500 600 -470 {lab=yb}
N 600 -470 600 -460 {lab=yb}
N 600 -460 600 -450 {lab=yb}
N 600 -420 610 -420 {lab=yb}
N 610 -460 610 -420 {lab=yb}
N 600 -460 610 -460 {lab=yb}
N 600 -390 600 -330 {lab=zb}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -300 0 0 {name=MS9B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 -300 0 0 {name=l112 sig_type=std_logic lab=on}
C {lab_pin.sym} 600 -300 0 1 {name=l113 sig_type=std_logic lab=vss}
N 600 -270 600 -140 {lab=vss}
N 520 -420 560 -420 {lab=inp}
N 1100 -720 1100 -660 {lab=vdd}
N 1100 -660 1100 -650 {lab=vdd}
N 1100 -620 1110 -620 {lab=vdd}
N 1110 -660 1110 -620 {lab=vdd}
N 1100 -660 1110 -660 {lab=vdd}
N 1300 -720 1300 -660 {lab=vdd}
N 1300 -660 1300 -650 {lab=vdd}
N 1290 -620 1300 -620 {lab=vdd}
N 1290 -660 1290 -620 {lab=vdd}
N 1290 -660 1300 -660 {lab=vdd}
N 1020 -620 1060 -620 {lab=fa}
N 1340 -620 1380 -620 {lab=fb}
N 1100 -590 1100 -540 {lab=tp}
N 1100 -540 1200 -540 {lab=tp}
N 1200 -540 1300 -540 {lab=tp}
N 1300 -590 1300 -540 {lab=tp}
N 1200 -540 1200 -500 {lab=tp}
N 1600 -720 1600 -660 {lab=vdd}
N 1600 -660 1600 -650 {lab=vdd}
N 1600 -620 1610 -620 {lab=vdd}
N 1610 -660 1610 -620 {lab=vdd}
N 1600 -660 1610 -660 {lab=vdd}
N 1800 -720 1800 -660 {lab=vdd}
N 1800 -660 1800 -650 {lab=vdd}
N 1790 -620 1800 -620 {lab=vdd}
N 1790 -660 1790 -620 {lab=vdd}
N 1790 -660 1800 -660 {lab=vdd}
N 1520 -620 1560 -620 {lab=fa}
N 1840 -620 1880 -620 {lab=fb}
N 1600 -590 1600 -540 {lab=tn}
N 1600 -540 1700 -540 {lab=tn}
N 1700 -540 1800 -540 {lab=tn}
N 1800 -590 1800 -540 {lab=tn}
N 1700 -540 1700 -500 {lab=tn}
N 2100 -720 2100 -660 {lab=vdd}
N 2100 -660 2100 -650 {lab=vdd}
N 2100 -620 2110 -620 {lab=vdd}
N 2110 -660 2110 -620 {lab=vdd}
N 2100 -660 2110 -660 {lab=vdd}
N 2300 -720 2300 -660 {lab=vdd}
N 2300 -660 2300 -650 {lab=vdd}
N 2290 -620 2300 -620 {lab=vdd}
N 2290 -660 2290 -620 {lab=vdd}
N 2290 -660 2300 -660 {lab=vdd}
N 2020 -620 2060 -620 {lab=fa}
N 2340 -620 2380 -620 {lab=fb}
N 2100 -590 2100 -540 {lab=nd}
N 2100 -540 2200 -540 {lab=nd}
N 2200 -540 2300 -540 {lab=nd}
N 2300 -590 2300 -540 {lab=nd}
N 2200 -540 2200 -440 {lab=nd}
N 1960 -330 1960 -300 {lab=rsa}
N 1960 -300 1960 -270 {lab=rsa}
N 1960 -210 1960 -140 {lab=vss}
N 1950 -360 1960 -360 {lab=vss}
N 1950 -360 1950 -320 {lab=vss}
N 1940 -320 1950 -320 {lab=vss}
N 1940 -320 1940 -140 {lab=vss}
N 2200 -330 2200 -300 {lab=rd}
N 2200 -300 2200 -270 {lab=rd}
N 2200 -210 2200 -140 {lab=vss}
N 2190 -360 2200 -360 {lab=vss}
N 2190 -360 2190 -320 {lab=vss}
N 2180 -320 2190 -320 {lab=vss}
N 2180 -320 2180 -140 {lab=vss}
N 2460 -330 2460 -300 {lab=rsb}
N 2460 -300 2460 -270 {lab=rsb}
N 2460 -210 2460 -140 {lab=vss}
N 2460 -360 2470 -360 {lab=vss}
N 2470 -360 2470 -320 {lab=vss}
N 2470 -320 2480 -320 {lab=vss}
N 2480 -320 2480 -140 {lab=vss}
N 2200 -440 2200 -420 {lab=nd}
N 2200 -420 2200 -390 {lab=nd}
N 2000 -440 2100 -440 {lab=nd}
N 2100 -440 2200 -440 {lab=nd}
N 2000 -440 2000 -360 {lab=nd}
N 2240 -420 2240 -360 {lab=nd}
N 2200 -420 2240 -420 {lab=nd}
N 2240 -420 2420 -420 {lab=nd}
N 2420 -420 2420 -360 {lab=nd}
N 1960 -450 1960 -390 {lab=sp}
N 2460 -450 2460 -390 {lab=sn}
N -120 -720 0 -720 {lab=vdd}
N 0 -720 800 -720 {lab=vdd}
N 800 -720 1100 -720 {lab=vdd}
N 1100 -720 1300 -720 {lab=vdd}
N 1300 -720 1600 -720 {lab=vdd}
N 1600 -720 1800 -720 {lab=vdd}
N 1800 -720 2100 -720 {lab=vdd}
N 2100 -720 2300 -720 {lab=vdd}
N -120 -140 0 -140 {lab=vss}
N 0 -140 20 -140 {lab=vss}
N 20 -140 200 -140 {lab=vss}
N 200 -140 600 -140 {lab=vss}
N 600 -140 780 -140 {lab=vss}
N 780 -140 800 -140 {lab=vss}
N 800 -140 1940 -140 {lab=vss}
N 1940 -140 1960 -140 {lab=vss}
N 1960 -140 2180 -140 {lab=vss}
N 2180 -140 2200 -140 {lab=vss}
N 2200 -140 2460 -140 {lab=vss}
N 2460 -140 2480 -140 {lab=vss}
N -640 -60 -640 -30 {lab=ga}
N -640 30 -640 60 {lab=vss}
N -540 -60 -540 -30 {lab=gb}
N -540 30 -540 60 {lab=vss}
N -440 -60 -440 -30 {lab=xa}
N -440 30 -440 60 {lab=vss}
N -340 -60 -340 -30 {lab=xb}
N -340 30 -340 60 {lab=vss}
N -240 -60 -240 -30 {lab=nd}
N -240 30 -240 60 {lab=vss}
N -680 60 -640 60 {lab=vss}
N -640 60 -540 60 {lab=vss}
N -540 60 -440 60 {lab=vss}
N -440 60 -340 60 {lab=vss}
N -340 60 -240 60 {lab=vss}
T {POWER-DOWN} -440 -1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -900 0 0 {name=MG1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -930 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -900 0 0 {name=l102 sig_type=std_logic lab=on}
C {lab_pin.sym} -380 -900 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -870 0 1 {name=l104 sig_type=std_logic lab=ga}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -900 0 0 {name=MG2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -930 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -900 0 0 {name=l106 sig_type=std_logic lab=on}
C {lab_pin.sym} -180 -900 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -870 0 1 {name=l108 sig_type=std_logic lab=gb}
T {Off, the follower gates go to vdd and the shaper
switches MS9A, MS9B open. Inputs then sit near 0 V
with vcm, and the followers and shapers would
conduct from vdd through R9 otherwise.} -440 -830 0 0 0.2 0.2 {}
