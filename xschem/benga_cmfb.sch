v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -400 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -380 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -440 -360 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -380 -360 0 1 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} -440 -320 0 0 {name=p3 lab=senp}
C {lab_pin.sym} -380 -320 0 1 {name=l3 sig_type=std_logic lab=senp}
C {ipin.sym} -440 -280 0 0 {name=p4 lab=senn}
C {lab_pin.sym} -380 -280 0 1 {name=l4 sig_type=std_logic lab=senn}
C {ipin.sym} -440 -240 0 0 {name=p5 lab=vcm}
C {lab_pin.sym} -380 -240 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {ipin.sym} -440 -200 0 0 {name=p6 lab=pb}
C {lab_pin.sym} -380 -200 0 1 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} -440 -160 0 0 {name=l7 sig_type=std_logic lab=cx}
C {opin.sym} -380 -160 0 0 {name=p7 lab=cx}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -320 0 1 {name=MT1A
l=5.6u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 -320 0 0 {name=MT2A
l=5.6u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -420 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 260 -320 0 0 {name=l9 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -170 0 0 {name=MC1
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 1 {name=MC2
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -170 0 0 {name=MC4
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -170 0 1 {name=MC3
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_wire.sym} 40 -240 0 0 {name=l10 sig_type=std_logic lab=c1a}
C {lab_wire.sym} 480 -240 0 0 {name=l11 sig_type=std_logic lab=c2a}
C {lab_pin.sym} -80 -170 0 0 {name=l12 sig_type=std_logic lab=senp}
C {lab_pin.sym} 600 -170 0 1 {name=l13 sig_type=std_logic lab=senn}
C {lab_wire.sym} 260 -170 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 440 -70 0 0 {name=l15 sig_type=std_logic lab=cy}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MDY
l=2u
w=3.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 1 {name=MDX
l=2u
w=3.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 120 0 1 {name=RDY
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {sg13g2_pr/rppd.sym} 260 120 0 0 {name=RDX
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_pin.sym} 640 -50 0 1 {name=l16 sig_type=std_logic lab=cx}
C {lab_wire.sym} 0 60 0 0 {name=l17 sig_type=std_logic lab=ry}
C {lab_wire.sym} 260 60 0 1 {name=l18 sig_type=std_logic lab=rx}
C {lab_pin.sym} -60 220 0 0 {name=l19 sig_type=std_logic lab=vss}
T {DIFFERENCE PAIRS} -60 -500 0 0 0.4 0.4 {}
T {half a unit each side} 150 -385 0 0 0.25 0.25 {}
T {sense gates on the outputs
reference gates on vcm} 640 -200 0 0 0.25 0.25 {}
T {DIODE LOADS} -320 -10 0 0 0.4 0.4 {}
T {3.75/2 on a unit resistor, copied
2.1 times into the fold (MF and MFS);
its area is set by the shares' matching,
and the cx pole stays above node A's
loop crossing} 640 40 0 0 0.25 0.25 {}
N -440 -400 -380 -400 {lab=vdd}
N -440 -360 -380 -360 {lab=vss}
N -440 -320 -380 -320 {lab=senp}
N -440 -280 -380 -280 {lab=senn}
N -440 -240 -380 -240 {lab=vcm}
N -440 -200 -380 -200 {lab=pb}
N -440 -160 -380 -160 {lab=cx}
N 90 -420 90 -370 {lab=vdd}
N 90 -370 90 -350 {lab=vdd}
N 430 -420 430 -370 {lab=vdd}
N 430 -370 430 -350 {lab=vdd}
N -60 -420 90 -420 {lab=vdd}
N 90 -420 430 -420 {lab=vdd}
N 80 -320 90 -320 {lab=vdd}
N 80 -370 80 -320 {lab=vdd}
N 80 -370 90 -370 {lab=vdd}
N 430 -320 440 -320 {lab=vdd}
N 440 -370 440 -320 {lab=vdd}
N 430 -370 440 -370 {lab=vdd}
N 130 -320 260 -320 {lab=pb}
N 260 -320 390 -320 {lab=pb}
N 90 -290 90 -240 {lab=c1a}
N 430 -290 430 -240 {lab=c2a}
N 0 -240 0 -210 {lab=c1a}
N 0 -210 0 -200 {lab=c1a}
N 0 -240 40 -240 {lab=c1a}
N 40 -240 90 -240 {lab=c1a}
N 180 -240 180 -210 {lab=c1b}
N 180 -210 180 -200 {lab=c1b}
N 340 -240 340 -210 {lab=c2b}
N 340 -210 340 -200 {lab=c2b}
N 430 -240 480 -240 {lab=c2a}
N 480 -240 520 -240 {lab=c2a}
N 520 -240 520 -210 {lab=c2a}
N 520 -210 520 -200 {lab=c2a}
N 0 -170 10 -170 {lab=c1a}
N 10 -210 10 -170 {lab=c1a}
N 0 -210 10 -210 {lab=c1a}
N 170 -170 180 -170 {lab=c1b}
N 170 -210 170 -170 {lab=c1b}
N 170 -210 180 -210 {lab=c1b}
N 340 -170 350 -170 {lab=c2b}
N 350 -210 350 -170 {lab=c2b}
N 340 -210 350 -210 {lab=c2b}
N 510 -170 520 -170 {lab=c2a}
N 510 -210 510 -170 {lab=c2a}
N 510 -210 520 -210 {lab=c2a}
N -80 -170 -40 -170 {lab=senp}
N 560 -170 600 -170 {lab=senn}
N 220 -170 260 -170 {lab=vcm}
N 260 -170 300 -170 {lab=vcm}
N 180 -140 180 -100 {lab=cx}
N 180 -100 260 -100 {lab=cx}
N 260 -100 340 -100 {lab=cx}
N 340 -140 340 -100 {lab=cx}
N 0 -140 0 -70 {lab=cy}
N 0 -70 120 -70 {lab=cy}
N 120 -70 440 -70 {lab=cy}
N 440 -70 520 -70 {lab=cy}
N 520 -140 520 -70 {lab=cy}
N 0 -70 0 -50 {lab=cy}
N 0 -50 0 -30 {lab=cy}
N -40 -50 -40 0 {lab=cy}
N -40 -50 0 -50 {lab=cy}
N 260 -100 260 -50 {lab=cx}
N 260 -50 260 -30 {lab=cx}
N 300 -50 300 0 {lab=cx}
N 260 -50 300 -50 {lab=cx}
N 300 -50 600 -50 {lab=cx}
N 600 -50 640 -50 {lab=cx}
N 0 30 0 60 {lab=ry}
N 0 60 0 90 {lab=ry}
N 260 30 260 60 {lab=rx}
N 260 60 260 90 {lab=rx}
N 0 150 0 220 {lab=vss}
N 260 150 260 220 {lab=vss}
N 0 0 10 0 {lab=vss}
N 10 0 10 40 {lab=vss}
N 10 40 20 40 {lab=vss}
N 20 40 20 220 {lab=vss}
N 250 0 260 0 {lab=vss}
N 250 0 250 40 {lab=vss}
N 240 40 250 40 {lab=vss}
N 240 40 240 220 {lab=vss}
N -60 220 0 220 {lab=vss}
N 0 220 20 220 {lab=vss}
N 20 220 120 220 {lab=vss}
N 120 220 240 220 {lab=vss}
N 240 220 260 220 {lab=vss}
N 260 220 600 220 {lab=vss}
C {lab_pin.sym} 180 -240 0 1 {name=l901 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 340 -240 0 0 {name=l902 sig_type=std_logic lab=c2b}
T {TAIL HALVES AND DEGENERATION} 1150 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 -380 0 0 {name=MT1B
l=5.6u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1230 -350 1230 -330 {lab=c1b}
C {lab_pin.sym} 1230 -330 0 1 {name=l903 sig_type=std_logic lab=c1b}
N 1190 -380 1170 -380 {lab=pb}
C {lab_pin.sym} 1170 -380 0 0 {name=l904 sig_type=std_logic lab=pb}
N 1230 -410 1230 -430 {lab=vdd}
C {lab_pin.sym} 1230 -430 0 1 {name=l905 sig_type=std_logic lab=vdd}
N 1230 -380 1250 -380 {lab=vdd}
C {lab_pin.sym} 1250 -380 0 1 {name=l906 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1410 -380 0 0 {name=MT2B
l=5.6u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1430 -350 1430 -330 {lab=c2b}
C {lab_pin.sym} 1430 -330 0 1 {name=l907 sig_type=std_logic lab=c2b}
N 1390 -380 1370 -380 {lab=pb}
C {lab_pin.sym} 1370 -380 0 0 {name=l908 sig_type=std_logic lab=pb}
N 1430 -410 1430 -430 {lab=vdd}
C {lab_pin.sym} 1430 -430 0 1 {name=l909 sig_type=std_logic lab=vdd}
N 1430 -380 1450 -380 {lab=vdd}
C {lab_pin.sym} 1450 -380 0 1 {name=l910 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1250 -200 0 0 {name=RC1
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=31
m=1
}
N 1250 -230 1250 -250 {lab=c1a}
C {lab_pin.sym} 1250 -250 0 1 {name=l911 sig_type=std_logic lab=c1a}
N 1250 -170 1250 -150 {lab=c1b}
C {lab_pin.sym} 1250 -150 0 1 {name=l912 sig_type=std_logic lab=c1b}
C {sg13g2_pr/rppd.sym} 1450 -200 0 0 {name=RC2
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=31
m=1
}
N 1450 -230 1450 -250 {lab=c2a}
C {lab_pin.sym} 1450 -250 0 1 {name=l913 sig_type=std_logic lab=c2a}
N 1450 -170 1450 -150 {lab=c2b}
C {lab_pin.sym} 1450 -150 0 1 {name=l914 sig_type=std_logic lab=c2b}
T {Each pair has split tails with four unit resistors
(337 kOhm) between its sources, so it stays linear
over the +-100 mV of each output at the full-scale
peak, at ss_cold too.} 1150 -80 0 0 0.25 0.25 {}
