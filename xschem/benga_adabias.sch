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
C {ipin.sym} -700 -520 0 0 {name=p15 lab=pb}
C {ipin.sym} -700 -480 0 0 {name=p6 lab=fa}
C {lab_pin.sym} -640 -480 0 1 {name=l6 sig_type=std_logic lab=fa}
C {ipin.sym} -700 -440 0 0 {name=p7 lab=fb}
C {lab_pin.sym} -640 -440 0 1 {name=l7 sig_type=std_logic lab=fb}
C {ipin.sym} -700 -160 0 0 {name=p14 lab=on}
C {lab_pin.sym} -640 -160 0 1 {name=l100 sig_type=std_logic lab=on}
N -700 -160 -640 -160 {lab=on}
C {lab_pin.sym} -700 -400 0 0 {name=l8 sig_type=std_logic lab=ga}
C {opin.sym} -640 -400 0 0 {name=p8 lab=ga}
C {lab_pin.sym} -700 -360 0 0 {name=l9 sig_type=std_logic lab=gb}
C {opin.sym} -640 -360 0 0 {name=p9 lab=gb}
C {lab_pin.sym} -700 -320 0 0 {name=l10 sig_type=std_logic lab=tp}
C {opin.sym} -640 -320 0 0 {name=p10 lab=tp}
C {lab_pin.sym} -700 -280 0 0 {name=l11 sig_type=std_logic lab=tn}
C {opin.sym} -640 -280 0 0 {name=p11 lab=tn}
C {lab_pin.sym} -700 -240 0 0 {name=l12 sig_type=std_logic lab=sp}
C {opin.sym} -640 -240 0 0 {name=p12 lab=sp}
C {lab_pin.sym} -700 -200 0 0 {name=l13 sig_type=std_logic lab=sn}
C {opin.sym} -640 -200 0 0 {name=p13 lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -620 0 0 {name=M10A
l=4u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -480 0 0 {name=M8A
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -980 0 0 {name=MP7
l=5.6u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -860 0 0 {name=MN7
l=4u
w=1.875u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -360 0 0 {name=M7A
l=4u
w=3.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -620 0 0 {name=MHA
l=5.6u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -480 0 0 {name=MDA
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -620 0 0 {name=l15 sig_type=std_logic lab=fa}
C {lab_pin.sym} -80 -480 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 -360 0 0 {name=l17 sig_type=std_logic lab=n7}
C {sg13g2_pr/rppd.sym} 400 -530 0 0 {name=R9A
w=0.625u
l=150u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 300 -560 0 0 {name=l19 sig_type=std_logic lab=xa}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -420 0 1 {name=M9A
l=2u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 400 -470 0 1 {name=l20 sig_type=std_logic lab=ya}
C {lab_pin.sym} 480 -420 0 1 {name=l21 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -620 0 1 {name=M10B
l=4u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -480 0 1 {name=M8B
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -360 0 1 {name=M7B
l=4u
w=3.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -620 0 1 {name=MHB
l=5.6u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -480 0 1 {name=MDB
l=1u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -620 0 1 {name=l23 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1080 -480 0 1 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1080 -360 0 1 {name=l25 sig_type=std_logic lab=n7}
C {sg13g2_pr/rppd.sym} 800 -530 0 1 {name=R9B
w=0.625u
l=150u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_wire.sym} 900 -560 0 0 {name=l27 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -420 0 0 {name=M9B
l=2u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 800 -470 0 0 {name=l28 sig_type=std_logic lab=yb}
C {lab_pin.sym} 720 -420 0 0 {name=l29 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -620 0 0 {name=M11A
l=8u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -620 0 1 {name=M11B
l=8u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -620 0 0 {name=l30 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1780 -620 0 1 {name=l31 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1600 -500 0 0 {name=l32 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -620 0 0 {name=M11C
l=8u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -620 0 1 {name=M11D
l=8u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -620 0 0 {name=l33 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2280 -620 0 1 {name=l34 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2100 -500 0 0 {name=l35 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -620 0 0 {name=M12A
l=8u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -620 0 1 {name=M12B
l=8u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -620 0 0 {name=l36 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2780 -620 0 1 {name=l37 sig_type=std_logic lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -360 0 1 {name=M14A
l=8u
w=30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -360 0 1 {name=M13
l=8u
w=30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -360 0 0 {name=M14B
l=8u
w=30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2360 -240 0 0 {name=R14A
w=2.5u
l=24u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 2360 -300 0 1 {name=l38 sig_type=std_logic lab=rsa}
C {sg13g2_pr/rppd.sym} 2600 -240 0 0 {name=R13
w=2.5u
l=24u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 2600 -300 0 1 {name=l39 sig_type=std_logic lab=rd}
C {sg13g2_pr/rppd.sym} 2860 -240 0 1 {name=R14B
w=2.5u
l=24u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 2860 -300 0 0 {name=l40 sig_type=std_logic lab=rsb}
C {lab_wire.sym} 2500 -440 0 0 {name=l41 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2360 -450 0 0 {name=l42 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2860 -450 0 1 {name=l43 sig_type=std_logic lab=sn}
C {lab_pin.sym} -240 -720 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -140 0 0 {name=l45 sig_type=std_logic lab=vss}
T {FOLLOWERS AND SHAPERS} -240 -820 0 0 0.4 0.4 {}
T {follower feedback} 80 -650 0 0 0.25 0.25 {}
T {flipped follower
bulk to source} 80 -478 0 0 0.25 0.25 {}
T {two units at tt, set by width,
one for M8A and one for the level shift} 80 -395 0 0 0.25 0.25 {}
T {cross-coupled shapers} 450 -360 0 0 0.25 0.25 {}
T {M9 adds tail current as the pair
starts to lose gm. R9 turns the
exponential into a soft rectifier.} 450 -320 0 0 0.22 0.22 {}
T {COPIES} 1380 -820 0 0 0.4 0.4 {}
T {tail copies, half of M10, 5/8 so that their
mismatch leaves the Gm hump under 1%} 1440 -780 0 0 0.25 0.25 {}
T {fold-sink copy} 2440 -780 0 0 0.25 0.25 {}
T {sink copies} 2960 -420 0 0 0.25 0.25 {}
T {30/8 in weak inversion on 2.5 um
wide resistors (18 mV at idle), so
M14A and M14B stay saturated as the
adaptive current rises at the peak.} 2960 -380 0 0 0.22 0.22 {}
N -700 -720 -640 -720 {lab=vdd}
N -700 -680 -640 -680 {lab=vss}
N -700 -640 -640 -640 {lab=inp}
N -700 -600 -640 -600 {lab=inn}
N -700 -480 -640 -480 {lab=fa}
N -700 -440 -640 -440 {lab=fb}
N -700 -400 -640 -400 {lab=ga}
N -700 -360 -640 -360 {lab=gb}
N -700 -320 -640 -320 {lab=tp}
N -700 -280 -640 -280 {lab=tn}
N -700 -240 -640 -240 {lab=sp}
N -700 -200 -640 -200 {lab=sn}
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
N 0 -450 0 -420 {lab=ka}
N 0 -420 0 -390 {lab=ka}
N 0 -360 10 -360 {lab=vss}
N -80 -620 -40 -620 {lab=fa}
N -80 -480 -40 -480 {lab=inp}
N -80 -360 -40 -360 {lab=n7}
N 0 -560 300 -560 {lab=xa}
N 300 -560 400 -560 {lab=xa}
N 400 -500 400 -470 {lab=ya}
N 400 -470 400 -460 {lab=ya}
N 400 -460 400 -450 {lab=ya}
N 390 -420 400 -420 {lab=ya}
N 390 -460 390 -420 {lab=ya}
N 390 -460 400 -460 {lab=ya}
N 400 -390 400 -330 {lab=za}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -300 0 0 {name=MS9A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -300 0 0 {name=l110 sig_type=std_logic lab=on}
C {lab_pin.sym} 400 -300 0 1 {name=l111 sig_type=std_logic lab=vss}
N 400 -270 400 -140 {lab=vss}
N 440 -420 480 -420 {lab=inn}
N 1000 -720 1000 -660 {lab=vdd}
N 1000 -660 1000 -650 {lab=vdd}
N 990 -620 1000 -620 {lab=vdd}
N 990 -660 990 -620 {lab=vdd}
N 990 -660 1000 -660 {lab=vdd}
N 1000 -590 1000 -560 {lab=xb}
N 1000 -560 1000 -520 {lab=xb}
N 1000 -520 1000 -510 {lab=xb}
N 990 -480 1000 -480 {lab=xb}
N 990 -520 990 -480 {lab=xb}
N 990 -520 1000 -520 {lab=xb}
N 1000 -450 1000 -420 {lab=kb}
N 1000 -420 1000 -390 {lab=kb}
N 990 -360 1000 -360 {lab=vss}
N 1040 -620 1080 -620 {lab=fb}
N 1040 -480 1080 -480 {lab=inn}
N 1040 -360 1080 -360 {lab=n7}
N 800 -560 900 -560 {lab=xb}
N 900 -560 1000 -560 {lab=xb}
N 800 -500 800 -470 {lab=yb}
N 800 -470 800 -460 {lab=yb}
N 800 -460 800 -450 {lab=yb}
N 800 -420 810 -420 {lab=yb}
N 810 -460 810 -420 {lab=yb}
N 800 -460 810 -460 {lab=yb}
N 800 -390 800 -330 {lab=zb}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=MS9B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -300 0 0 {name=l112 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 -300 0 1 {name=l113 sig_type=std_logic lab=vss}
N 800 -270 800 -140 {lab=vss}
N 720 -420 760 -420 {lab=inp}
N 1500 -720 1500 -660 {lab=vdd}
N 1500 -660 1500 -650 {lab=vdd}
N 1500 -620 1510 -620 {lab=vdd}
N 1510 -660 1510 -620 {lab=vdd}
N 1500 -660 1510 -660 {lab=vdd}
N 1700 -720 1700 -660 {lab=vdd}
N 1700 -660 1700 -650 {lab=vdd}
N 1690 -620 1700 -620 {lab=vdd}
N 1690 -660 1690 -620 {lab=vdd}
N 1690 -660 1700 -660 {lab=vdd}
N 1420 -620 1460 -620 {lab=fa}
N 1740 -620 1780 -620 {lab=fb}
N 1500 -590 1500 -540 {lab=tp}
N 1500 -540 1600 -540 {lab=tp}
N 1600 -540 1700 -540 {lab=tp}
N 1700 -590 1700 -540 {lab=tp}
N 1600 -540 1600 -500 {lab=tp}
N 2000 -720 2000 -660 {lab=vdd}
N 2000 -660 2000 -650 {lab=vdd}
N 2000 -620 2010 -620 {lab=vdd}
N 2010 -660 2010 -620 {lab=vdd}
N 2000 -660 2010 -660 {lab=vdd}
N 2200 -720 2200 -660 {lab=vdd}
N 2200 -660 2200 -650 {lab=vdd}
N 2190 -620 2200 -620 {lab=vdd}
N 2190 -660 2190 -620 {lab=vdd}
N 2190 -660 2200 -660 {lab=vdd}
N 1920 -620 1960 -620 {lab=fa}
N 2240 -620 2280 -620 {lab=fb}
N 2000 -590 2000 -540 {lab=tn}
N 2000 -540 2100 -540 {lab=tn}
N 2100 -540 2200 -540 {lab=tn}
N 2200 -590 2200 -540 {lab=tn}
N 2100 -540 2100 -500 {lab=tn}
N 2500 -720 2500 -660 {lab=vdd}
N 2500 -660 2500 -650 {lab=vdd}
N 2500 -620 2510 -620 {lab=vdd}
N 2510 -660 2510 -620 {lab=vdd}
N 2500 -660 2510 -660 {lab=vdd}
N 2700 -720 2700 -660 {lab=vdd}
N 2700 -660 2700 -650 {lab=vdd}
N 2690 -620 2700 -620 {lab=vdd}
N 2690 -660 2690 -620 {lab=vdd}
N 2690 -660 2700 -660 {lab=vdd}
N 2420 -620 2460 -620 {lab=fa}
N 2740 -620 2780 -620 {lab=fb}
N 2500 -590 2500 -540 {lab=nd}
N 2500 -540 2600 -540 {lab=nd}
N 2600 -540 2700 -540 {lab=nd}
N 2700 -590 2700 -540 {lab=nd}
N 2600 -540 2600 -440 {lab=nd}
N 2360 -330 2360 -300 {lab=rsa}
N 2360 -300 2360 -270 {lab=rsa}
N 2360 -210 2360 -140 {lab=vss}
N 2350 -360 2360 -360 {lab=vss}
N 2350 -360 2350 -320 {lab=vss}
N 2340 -320 2350 -320 {lab=vss}
N 2340 -320 2340 -140 {lab=vss}
N 2600 -330 2600 -300 {lab=rd}
N 2600 -300 2600 -270 {lab=rd}
N 2600 -210 2600 -140 {lab=vss}
N 2590 -360 2600 -360 {lab=vss}
N 2590 -360 2590 -320 {lab=vss}
N 2580 -320 2590 -320 {lab=vss}
N 2580 -320 2580 -140 {lab=vss}
N 2860 -330 2860 -300 {lab=rsb}
N 2860 -300 2860 -270 {lab=rsb}
N 2860 -210 2860 -140 {lab=vss}
N 2860 -360 2870 -360 {lab=vss}
N 2870 -360 2870 -320 {lab=vss}
N 2870 -320 2880 -320 {lab=vss}
N 2880 -320 2880 -140 {lab=vss}
N 2600 -440 2600 -420 {lab=nd}
N 2600 -420 2600 -390 {lab=nd}
N 2400 -440 2500 -440 {lab=nd}
N 2500 -440 2600 -440 {lab=nd}
N 2400 -440 2400 -360 {lab=nd}
N 2640 -420 2640 -360 {lab=nd}
N 2600 -420 2640 -420 {lab=nd}
N 2640 -420 2820 -420 {lab=nd}
N 2820 -420 2820 -360 {lab=nd}
N 2360 -450 2360 -390 {lab=sp}
N 2860 -450 2860 -390 {lab=sn}
N -240 -720 -200 -720 {lab=vdd}
N -200 -720 0 -720 {lab=vdd}
N 0 -720 1000 -720 {lab=vdd}
N 1000 -720 1200 -720 {lab=vdd}
N 1200 -720 1500 -720 {lab=vdd}
N 1500 -720 1700 -720 {lab=vdd}
N 1700 -720 2000 -720 {lab=vdd}
N 2000 -720 2200 -720 {lab=vdd}
N 2200 -720 2500 -720 {lab=vdd}
N 2500 -720 2700 -720 {lab=vdd}
N -120 -140 0 -140 {lab=vss}
N 0 -140 400 -140 {lab=vss}
N 400 -140 800 -140 {lab=vss}
N 800 -140 1000 -140 {lab=vss}
N 1000 -140 2340 -140 {lab=vss}
N 2340 -140 2360 -140 {lab=vss}
N 2360 -140 2580 -140 {lab=vss}
N 2580 -140 2600 -140 {lab=vss}
N 2600 -140 2860 -140 {lab=vss}
N 2860 -140 2880 -140 {lab=vss}
T {POWER-DOWN} -440 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -960 0 0 {name=MG1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 -990 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -960 0 0 {name=l102 sig_type=std_logic lab=on}
C {lab_pin.sym} -380 -960 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -930 0 1 {name=l104 sig_type=std_logic lab=ga}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -960 0 0 {name=MG2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -990 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -960 0 0 {name=l106 sig_type=std_logic lab=on}
C {lab_pin.sym} -180 -960 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -930 0 1 {name=l108 sig_type=std_logic lab=gb}
T {Off, the follower gates go to vdd and the shaper
switches MS9A, MS9B open. Inputs then sit near 0 V
with vcm, and the followers and shapers would
conduct from vdd through R9 otherwise.} -440 -890 0 0 0.2 0.2 {}
C {lab_pin.sym} -640 -520 0 1 {name=l120 sig_type=std_logic lab=pb}
N -700 -520 -640 -520 {lab=pb}
N -200 -720 -200 -660 {lab=vdd}
N -200 -660 -200 -650 {lab=vdd}
N -200 -620 -190 -620 {lab=vdd}
N -190 -620 -190 -660 {lab=vdd}
N -190 -660 -200 -660 {lab=vdd}
N -280 -620 -240 -620 {lab=pb}
C {lab_pin.sym} -280 -620 0 0 {name=l121 sig_type=std_logic lab=pb}
N -200 -590 -200 -550 {lab=ga}
N -200 -550 -200 -520 {lab=ga}
N -200 -520 -200 -510 {lab=ga}
N -200 -480 -190 -480 {lab=ga}
N -190 -480 -190 -520 {lab=ga}
N -190 -520 -200 -520 {lab=ga}
N -260 -550 -200 -550 {lab=ga}
C {lab_pin.sym} -260 -550 0 0 {name=l122 sig_type=std_logic lab=ga}
N -200 -450 -200 -420 {lab=ka}
N -240 -480 -240 -420 {lab=ka}
N -240 -420 -200 -420 {lab=ka}
N -200 -420 -120 -420 {lab=ka}
N -120 -420 0 -420 {lab=ka}
C {lab_wire.sym} -120 -420 0 0 {name=l123 sig_type=std_logic lab=ka}
N 1200 -720 1200 -660 {lab=vdd}
N 1200 -660 1200 -650 {lab=vdd}
N 1200 -620 1190 -620 {lab=vdd}
N 1190 -620 1190 -660 {lab=vdd}
N 1190 -660 1200 -660 {lab=vdd}
N 1240 -620 1280 -620 {lab=pb}
C {lab_pin.sym} 1280 -620 0 1 {name=l124 sig_type=std_logic lab=pb}
N 1200 -590 1200 -550 {lab=gb}
N 1200 -550 1200 -520 {lab=gb}
N 1200 -520 1200 -510 {lab=gb}
N 1200 -480 1190 -480 {lab=gb}
N 1190 -480 1190 -520 {lab=gb}
N 1190 -520 1200 -520 {lab=gb}
N 1200 -550 1260 -550 {lab=gb}
C {lab_pin.sym} 1260 -550 0 1 {name=l125 sig_type=std_logic lab=gb}
N 1200 -450 1200 -420 {lab=kb}
N 1240 -480 1240 -420 {lab=kb}
N 1240 -420 1200 -420 {lab=kb}
N 1200 -420 1120 -420 {lab=kb}
N 1120 -420 1000 -420 {lab=kb}
C {lab_wire.sym} 1120 -420 0 1 {name=l126 sig_type=std_logic lab=kb}
T {MHA feeds one unit into the diode MDA,
which holds the follower's drain ka a
PMOS Vsg below ga. M8A then keeps
about 0.46 V across it at tt and stays
saturated at every corner.} -270 -520 0 1 0.22 0.22 {}
N 0 -330 0 -320 {lab=vss}
N 0 -320 0 -140 {lab=vss}
N 10 -360 10 -320 {lab=vss}
N 10 -320 0 -320 {lab=vss}
N 1000 -330 1000 -320 {lab=vss}
N 1000 -320 1000 -140 {lab=vss}
N 990 -360 990 -320 {lab=vss}
N 990 -320 1000 -320 {lab=vss}
T {FOLLOWER SINK BIAS} 60 -1080 0 0 0.3 0.3 {}
C {lab_pin.sym} 140 -1040 0 0 {name=l127 sig_type=std_logic lab=vdd}
N 140 -1040 200 -1040 {lab=vdd}
N 200 -1040 200 -1020 {lab=vdd}
N 200 -1020 200 -1010 {lab=vdd}
N 200 -980 210 -980 {lab=vdd}
N 210 -980 210 -1020 {lab=vdd}
N 210 -1020 200 -1020 {lab=vdd}
N 120 -980 160 -980 {lab=pb}
C {lab_pin.sym} 120 -980 0 0 {name=l128 sig_type=std_logic lab=pb}
N 200 -950 200 -910 {lab=n7}
N 200 -910 200 -890 {lab=n7}
N 160 -860 160 -910 {lab=n7}
N 160 -910 200 -910 {lab=n7}
N 120 -860 160 -860 {lab=n7}
C {lab_pin.sym} 120 -860 0 0 {name=l129 sig_type=std_logic lab=n7}
N 200 -830 200 -820 {lab=vss}
N 200 -820 200 -800 {lab=vss}
N 200 -860 210 -860 {lab=vss}
N 210 -860 210 -820 {lab=vss}
N 210 -820 200 -820 {lab=vss}
N 140 -800 200 -800 {lab=vss}
C {lab_pin.sym} 140 -800 0 0 {name=l130 sig_type=std_logic lab=vss}
T {one unit into MN7} 290 -995 0 0 0.25 0.25 {}
T {gates of M7A and M7B} 290 -875 0 0 0.25 0.25 {}
T {Undegenerated sinks on their own diode
keep the level shift's sink saturated at
ss_cold with the input at its peak.} 80 -315 0 0 0.22 0.22 {}
