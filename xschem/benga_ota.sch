v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -540 -800 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -600 -760 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -540 -760 0 1 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=inp}
C {lab_pin.sym} -540 -720 0 1 {name=l3 sig_type=std_logic lab=inp}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=inn}
C {lab_pin.sym} -540 -680 0 1 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -600 -640 0 0 {name=l5 sig_type=std_logic lab=outp}
C {opin.sym} -540 -640 0 0 {name=p5 lab=outp}
C {lab_pin.sym} -600 -600 0 0 {name=l6 sig_type=std_logic lab=outn}
C {opin.sym} -540 -600 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=senp}
C {lab_pin.sym} -540 -560 0 1 {name=l7 sig_type=std_logic lab=senp}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=senn}
C {lab_pin.sym} -540 -520 0 1 {name=l8 sig_type=std_logic lab=senn}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=vcm}
C {lab_pin.sym} -540 -480 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=ibias}
C {lab_pin.sym} -540 -440 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=on}
C {lab_pin.sym} -540 -400 0 1 {name=l100 sig_type=std_logic lab=on}
N -600 -400 -540 -400 {lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -720 0 1 {name=MPB
l=5.6u
w=5.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -720 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -720 0 0 {name=MPN
l=5.6u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -620 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -560 0 1 {name=MNB
l=4u
w=3.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 120 -440 0 0 {name=RNB
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 120 -500 0 1 {name=l12 sig_type=std_logic lab=rnb}
C {lab_wire.sym} 120 -660 0 0 {name=l13 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -560 0 0 {name=MNP
l=4u
w=3.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 440 -440 0 1 {name=RNP
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 440 -500 0 0 {name=l14 sig_type=std_logic lab=rnp}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -720 0 1 {name=MPL
l=5.6u
w=6.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 440 -840 0 0 {name=RPL
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=23
m=1
}
C {lab_pin.sym} 520 -720 0 1 {name=l15 sig_type=std_logic lab=pl}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -560 0 0 {name=MNQ
l=4u
w=3.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 680 -440 0 1 {name=RNQ
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 680 -500 0 0 {name=l16 sig_type=std_logic lab=rnq}
C {lab_pin.sym} 600 -560 0 0 {name=l17 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -720 0 1 {name=MPQ
l=10u
w=0.625u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 680 -840 0 0 {name=RPQ
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_pin.sym} 760 -720 0 1 {name=l18 sig_type=std_logic lab=pcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -720 0 0 {name=MPC
l=5.6u
w=7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -720 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -560 0 1 {name=MNC
l=1u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1020 -440 0 0 {name=RNC
w=0.625u
l=23.75u
model=rppd
body=vss
spiceprefix=X
b=19
m=1
}
C {lab_wire.sym} 1020 -500 0 1 {name=l20 sig_type=std_logic lab=rnc}
C {lab_pin.sym} 1100 -560 0 1 {name=l21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -40 -340 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -720 0 0 {name=ML1
l=5.6u
w=25u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1340 -840 0 0 {name=RL1
w=1.25u
l=25u
model=rppd
body=vss
spiceprefix=X
b=11
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -600 0 0 {name=MQ1
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -500 0 0 {name=MK1
l=1u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -340 0 0 {name=MS1
l=4u
w=15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1340 -220 0 1 {name=RS1
w=2.52u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 1340 -280 0 0 {name=l23 sig_type=std_logic lab=rs1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -340 0 1 {name=MF1
l=2u
w=1.875u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1540 -220 0 0 {name=RF1
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=15
m=1
}
C {lab_wire.sym} 1540 -280 0 1 {name=l24 sig_type=std_logic lab=rf1}
C {lab_wire.sym} 1340 -660 0 0 {name=l25 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1220 -550 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1370 -450 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -720 0 0 {name=l28 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1260 -600 0 0 {name=l29 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1260 -500 0 0 {name=l30 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1260 -340 0 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 -340 0 1 {name=l32 sig_type=std_logic lab=cx}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -720 0 1 {name=ML2
l=5.6u
w=25u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2440 -840 0 0 {name=RL2
w=1.25u
l=25u
model=rppd
body=vss
spiceprefix=X
b=11
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -600 0 1 {name=MQ2
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -500 0 1 {name=MK2
l=1u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -340 0 1 {name=MS2
l=4u
w=15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2440 -220 0 0 {name=RS2
w=2.52u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {lab_wire.sym} 2440 -280 0 1 {name=l33 sig_type=std_logic lab=rs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -340 0 0 {name=MF2
l=2u
w=1.875u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2240 -220 0 1 {name=RF2
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=15
m=1
}
C {lab_wire.sym} 2240 -280 0 0 {name=l34 sig_type=std_logic lab=rf2}
C {lab_wire.sym} 2440 -660 0 1 {name=l35 sig_type=std_logic lab=l2}
C {lab_pin.sym} 2560 -550 0 1 {name=l36 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2410 -450 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -720 0 1 {name=l38 sig_type=std_logic lab=pl}
C {lab_pin.sym} 2520 -600 0 1 {name=l39 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2520 -500 0 1 {name=l40 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2520 -340 0 1 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2160 -340 0 0 {name=l42 sig_type=std_logic lab=cx}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -720 0 0 {name=MT1
l=5.6u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -560 0 0 {name=M1
l=1.4u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -720 0 0 {name=l43 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 -560 0 0 {name=l44 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -720 0 1 {name=MT2
l=5.6u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -560 0 1 {name=M2
l=1.4u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -720 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2200 -560 0 1 {name=l46 sig_type=std_logic lab=inn}
C {lab_wire.sym} 1440 -400 0 0 {name=l47 sig_type=std_logic lab=d1}
C {lab_wire.sym} 2380 -400 0 0 {name=l48 sig_type=std_logic lab=d2}
C {sg13g2_pr/rppd.sym} 1760 -610 0 0 {name=RD1
w=0.625u
l=29.4u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {sg13g2_pr/rppd.sym} 2020 -610 2 0 {name=RD2
w=0.625u
l=29.4u
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {lab_wire.sym} 1730 -640 0 0 {name=l49 sig_type=std_logic lab=s1}
C {lab_wire.sym} 1910 -560 0 0 {name=l50 sig_type=std_logic lab=sm}
C {lab_wire.sym} 2090 -640 0 0 {name=l51 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 -120 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1610 -20 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 260 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 40 0 0 {name=l56 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1550 60 0 0 {name=l57 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1830 120 0 1 {name=l59 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1830 140 0 1 {name=l60 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1830 160 0 1 {name=l61 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1830 180 0 1 {name=l62 sig_type=std_logic lab=d2}
C {lab_wire.sym} 1820 40 0 0 {name=l63 sig_type=std_logic lab=ga}
C {lab_wire.sym} 1820 80 0 0 {name=l64 sig_type=std_logic lab=gb}
C {benga_adabias.sym} 1690 120 0 0 {name=XADA}
C {lab_pin.sym} 2310 20 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2310 220 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2250 80 0 0 {name=l67 sig_type=std_logic lab=senp}
C {lab_pin.sym} 2250 100 0 0 {name=l68 sig_type=std_logic lab=senn}
C {lab_pin.sym} 2250 120 0 0 {name=l69 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2250 140 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2530 80 0 1 {name=l71 sig_type=std_logic lab=cx}
C {benga_cmfb.sym} 2390 120 0 0 {name=XCM}
T {BIAS} -80 -1000 0 0 0.4 0.4 {}
T {0.5 uA reference} -80 -310 0 0 0.25 0.25 {}
T {sink bias nb} 100 -310 0 0 0.25 0.25 {}
T {load bias pl} 400 -310 0 0 0.25 0.25 {}
T {cascode bias pcas} 640 -310 0 0 0.25 0.25 {}
T {The ncas diode sits on 20 segments of
23.75 um, which puts d1/d2 at 0.22 V at
27 C. That splits the room under the output's
low peak between the sinks and the cascodes.
At 85 C the two no longer fit (doc failure note).} 920 -310 0 0 0.22 0.22 {}
T {INPUT PAIR AND FOLD} 1220 -1000 0 0 0.4 0.4 {}
T {split tails, two units each
mirrors on ibias use L=5.6u for tail matching} 1620 -1035 0 0 0.25 0.25 {}
T {Moderate inversion keeps 0.155 V of headroom at 1.14 V
and -20 C with the input 25 mV above vcm.} 1620 -970 0 0 0.22 0.22 {}
T {weak inversion, gm/Id about 24
bulk tied to source
gate area set for matching} 1770 -530 0 0 0.25 0.25 {}
T {four rppd segments a half} 1770 -445 0 0 0.25 0.25 {}
T {About 49 kOhm a half, which with 2/gm
sets Gm near 7.1 uS.} 1770 -415 0 0 0.22 0.22 {}
T {CMFB share, fast part: half the cx
diode on two unit resistors. The slow
part MFS1/MFS2 is below the sheet.} 1770 -330 0 0 0.25 0.25 {}
T {long loads, low noise} 2660 -735 0 0 0.25 0.25 {}
T {load cascodes} 2660 -615 0 0 0.25 0.25 {}
T {fold cascodes, 40/1 for weak inversion} 2660 -515 0 0 0.25 0.25 {}
T {fold sinks, four units at twice the unit width
54 mV across RS1, RS2 for noise} 2660 -370 0 0 0.25 0.25 {}
T {ADAPTIVE BIAS AND CMFB} 1490 -80 0 0 0.4 0.4 {}
T {follower loops closed here} 1860 25 0 0 0.25 0.25 {}
T {adaptive tail bias} 1610 270 0 0 0.25 0.25 {}
T {common-mode feedback} 2310 230 0 0 0.25 0.25 {}
N -600 -800 -540 -800 {lab=vdd}
N -600 -760 -540 -760 {lab=vss}
N -600 -720 -540 -720 {lab=inp}
N -600 -680 -540 -680 {lab=inn}
N -600 -640 -540 -640 {lab=outp}
N -600 -600 -540 -600 {lab=outn}
N -600 -560 -540 -560 {lab=senp}
N -600 -520 -540 -520 {lab=senn}
N -600 -480 -540 -480 {lab=vcm}
N -600 -440 -540 -440 {lab=ibias}
N 40 -720 60 -720 {lab=ibias}
N 60 -720 80 -720 {lab=ibias}
N 60 -720 60 -670 {lab=ibias}
N 0 -670 60 -670 {lab=ibias}
N 0 -690 0 -670 {lab=ibias}
N 0 -670 0 -620 {lab=ibias}
N -60 -620 0 -620 {lab=ibias}
N 120 -530 120 -500 {lab=rnb}
N 120 -500 120 -470 {lab=rnb}
N 120 -410 120 -340 {lab=vss}
N 110 -560 120 -560 {lab=vss}
N 110 -560 110 -520 {lab=vss}
N 100 -520 110 -520 {lab=vss}
N 100 -520 100 -340 {lab=vss}
N 120 -690 120 -660 {lab=nb}
N 120 -660 120 -610 {lab=nb}
N 120 -610 120 -590 {lab=nb}
N 160 -610 160 -560 {lab=nb}
N 120 -610 160 -610 {lab=nb}
N 160 -560 400 -560 {lab=nb}
N 440 -530 440 -500 {lab=rnp}
N 440 -500 440 -470 {lab=rnp}
N 440 -410 440 -340 {lab=vss}
N 440 -560 450 -560 {lab=vss}
N 450 -560 450 -520 {lab=vss}
N 450 -520 460 -520 {lab=vss}
N 460 -520 460 -340 {lab=vss}
N 440 -690 440 -670 {lab=pl}
N 440 -670 440 -590 {lab=pl}
N 480 -720 480 -670 {lab=pl}
N 440 -670 480 -670 {lab=pl}
N 480 -720 520 -720 {lab=pl}
N 680 -530 680 -500 {lab=rnq}
N 680 -500 680 -470 {lab=rnq}
N 680 -410 680 -340 {lab=vss}
N 680 -560 690 -560 {lab=vss}
N 690 -560 690 -520 {lab=vss}
N 690 -520 700 -520 {lab=vss}
N 700 -520 700 -340 {lab=vss}
N 600 -560 640 -560 {lab=nb}
N 680 -690 680 -670 {lab=pcas}
N 680 -670 680 -590 {lab=pcas}
N 720 -720 720 -670 {lab=pcas}
N 680 -670 720 -670 {lab=pcas}
N 720 -720 760 -720 {lab=pcas}
N 940 -720 980 -720 {lab=ibias}
N 1020 -530 1020 -500 {lab=rnc}
N 1020 -500 1020 -470 {lab=rnc}
N 1020 -410 1020 -340 {lab=vss}
N 1010 -560 1020 -560 {lab=vss}
N 1010 -560 1010 -520 {lab=vss}
N 1000 -520 1010 -520 {lab=vss}
N 1000 -520 1000 -340 {lab=vss}
N 1020 -690 1020 -610 {lab=ncas}
N 1020 -610 1020 -590 {lab=ncas}
N 1060 -610 1060 -560 {lab=ncas}
N 1020 -610 1060 -610 {lab=ncas}
N 1060 -560 1100 -560 {lab=ncas}
N 0 -900 0 -760 {lab=vdd}
N 0 -760 0 -750 {lab=vdd}
N -10 -720 0 -720 {lab=vdd}
N -10 -760 -10 -720 {lab=vdd}
N -10 -760 0 -760 {lab=vdd}
N 120 -900 120 -760 {lab=vdd}
N 120 -760 120 -750 {lab=vdd}
N 120 -720 130 -720 {lab=vdd}
N 130 -760 130 -720 {lab=vdd}
N 120 -760 130 -760 {lab=vdd}
N 1020 -900 1020 -760 {lab=vdd}
N 1020 -760 1020 -750 {lab=vdd}
N 1020 -720 1030 -720 {lab=vdd}
N 1030 -760 1030 -720 {lab=vdd}
N 1020 -760 1030 -760 {lab=vdd}
N -40 -340 100 -340 {lab=vss}
N 100 -340 120 -340 {lab=vss}
N 120 -340 440 -340 {lab=vss}
N 440 -340 460 -340 {lab=vss}
N 460 -340 680 -340 {lab=vss}
N 680 -340 700 -340 {lab=vss}
N 700 -340 1000 -340 {lab=vss}
N 1000 -340 1020 -340 {lab=vss}
N 1340 -310 1340 -280 {lab=rs1}
N 1340 -280 1340 -250 {lab=rs1}
N 1340 -190 1340 -120 {lab=vss}
N 1340 -340 1350 -340 {lab=vss}
N 1350 -340 1350 -300 {lab=vss}
N 1350 -300 1360 -300 {lab=vss}
N 1360 -300 1360 -120 {lab=vss}
N 1540 -310 1540 -280 {lab=rf1}
N 1540 -280 1540 -250 {lab=rf1}
N 1540 -190 1540 -120 {lab=vss}
N 1530 -340 1540 -340 {lab=vss}
N 1530 -340 1530 -300 {lab=vss}
N 1520 -300 1530 -300 {lab=vss}
N 1520 -300 1520 -120 {lab=vss}
N 1340 -690 1340 -660 {lab=l1}
N 1340 -660 1340 -630 {lab=l1}
N 1340 -570 1340 -550 {lab=outn}
N 1340 -550 1340 -530 {lab=outn}
N 1220 -550 1340 -550 {lab=outn}
N 1340 -500 1350 -500 {lab=vss}
N 1350 -500 1350 -450 {lab=vss}
N 1350 -450 1370 -450 {lab=vss}
N 1340 -470 1340 -400 {lab=d1}
N 1340 -400 1340 -370 {lab=d1}
N 1260 -720 1300 -720 {lab=pl}
N 1260 -600 1300 -600 {lab=pcas}
N 1260 -500 1300 -500 {lab=ncas}
N 1260 -340 1300 -340 {lab=nb}
N 1580 -340 1620 -340 {lab=cx}
N 1540 -400 1540 -370 {lab=d1}
N 2440 -310 2440 -280 {lab=rs2}
N 2440 -280 2440 -250 {lab=rs2}
N 2440 -190 2440 -120 {lab=vss}
N 2430 -340 2440 -340 {lab=vss}
N 2430 -340 2430 -300 {lab=vss}
N 2420 -300 2430 -300 {lab=vss}
N 2420 -300 2420 -120 {lab=vss}
N 2240 -310 2240 -280 {lab=rf2}
N 2240 -280 2240 -250 {lab=rf2}
N 2240 -190 2240 -120 {lab=vss}
N 2240 -340 2250 -340 {lab=vss}
N 2250 -340 2250 -300 {lab=vss}
N 2250 -300 2260 -300 {lab=vss}
N 2260 -300 2260 -120 {lab=vss}
N 2440 -690 2440 -660 {lab=l2}
N 2440 -660 2440 -630 {lab=l2}
N 2440 -570 2440 -550 {lab=outp}
N 2440 -550 2440 -530 {lab=outp}
N 2440 -550 2560 -550 {lab=outp}
N 2430 -500 2440 -500 {lab=vss}
N 2430 -500 2430 -450 {lab=vss}
N 2410 -450 2430 -450 {lab=vss}
N 2440 -470 2440 -400 {lab=d2}
N 2440 -400 2440 -370 {lab=d2}
N 2480 -720 2520 -720 {lab=pl}
N 2480 -600 2520 -600 {lab=pcas}
N 2480 -500 2520 -500 {lab=ncas}
N 2480 -340 2520 -340 {lab=nb}
N 2160 -340 2200 -340 {lab=cx}
N 2240 -400 2240 -370 {lab=d2}
N 1660 -900 1660 -760 {lab=vdd}
N 1660 -760 1660 -750 {lab=vdd}
N 1660 -720 1670 -720 {lab=vdd}
N 1670 -760 1670 -720 {lab=vdd}
N 1660 -760 1670 -760 {lab=vdd}
N 1660 -690 1660 -640 {lab=s1}
N 1660 -640 1660 -600 {lab=s1}
N 1660 -600 1660 -590 {lab=s1}
N 1660 -560 1670 -560 {lab=s1}
N 1670 -600 1670 -560 {lab=s1}
N 1660 -600 1670 -600 {lab=s1}
N 1580 -720 1620 -720 {lab=ibias}
N 1580 -560 1620 -560 {lab=inp}
N 1660 -530 1660 -400 {lab=d1}
N 2120 -900 2120 -760 {lab=vdd}
N 2120 -760 2120 -750 {lab=vdd}
N 2110 -720 2120 -720 {lab=vdd}
N 2110 -760 2110 -720 {lab=vdd}
N 2110 -760 2120 -760 {lab=vdd}
N 2120 -690 2120 -640 {lab=s2}
N 2120 -640 2120 -600 {lab=s2}
N 2120 -600 2120 -590 {lab=s2}
N 2110 -560 2120 -560 {lab=s2}
N 2110 -600 2110 -560 {lab=s2}
N 2110 -600 2120 -600 {lab=s2}
N 2160 -720 2200 -720 {lab=ibias}
N 2160 -560 2200 -560 {lab=inn}
N 2120 -530 2120 -400 {lab=d2}
N 1340 -400 1440 -400 {lab=d1}
N 1440 -400 1540 -400 {lab=d1}
N 1540 -400 1660 -400 {lab=d1}
N 2120 -400 2240 -400 {lab=d2}
N 2240 -400 2380 -400 {lab=d2}
N 2380 -400 2440 -400 {lab=d2}
N 1660 -640 1730 -640 {lab=s1}
N 1730 -640 1760 -640 {lab=s1}
N 1760 -580 1760 -560 {lab=sm}
N 1760 -560 1910 -560 {lab=sm}
N 1910 -560 2020 -560 {lab=sm}
N 2020 -580 2020 -560 {lab=sm}
N 2020 -640 2090 -640 {lab=s2}
N 2090 -640 2120 -640 {lab=s2}
N -240 -900 -200 -900 {lab=vdd}
N -200 -900 0 -900 {lab=vdd}
N 0 -900 120 -900 {lab=vdd}
N 120 -900 410 -900 {lab=vdd}
N 410 -900 440 -900 {lab=vdd}
N 440 -900 650 -900 {lab=vdd}
N 650 -900 680 -900 {lab=vdd}
N 680 -900 1020 -900 {lab=vdd}
N 1020 -900 1340 -900 {lab=vdd}
N 1340 -900 1380 -900 {lab=vdd}
N 1380 -900 1660 -900 {lab=vdd}
N 1660 -900 2120 -900 {lab=vdd}
N 2120 -900 2400 -900 {lab=vdd}
N 2400 -900 2440 -900 {lab=vdd}
N 1220 -120 1340 -120 {lab=vss}
N 1340 -120 1360 -120 {lab=vss}
N 1360 -120 1520 -120 {lab=vss}
N 1520 -120 1540 -120 {lab=vss}
N 1540 -120 2240 -120 {lab=vss}
N 2240 -120 2260 -120 {lab=vss}
N 2260 -120 2420 -120 {lab=vss}
N 2420 -120 2440 -120 {lab=vss}
N 1650 -20 1650 0 {lab=vdd}
N 1610 -20 1650 -20 {lab=vdd}
N 1650 240 1650 260 {lab=vss}
N 1610 260 1650 260 {lab=vss}
N 1550 40 1590 40 {lab=inp}
N 1550 60 1590 60 {lab=inn}
N 1790 120 1830 120 {lab=s1}
N 1790 140 1830 140 {lab=s2}
N 1790 160 1830 160 {lab=d1}
N 1790 180 1830 180 {lab=d2}
N 1790 40 1820 40 {lab=ga}
N 1820 40 1830 40 {lab=ga}
N 1830 40 1830 60 {lab=ga}
N 1790 60 1830 60 {lab=ga}
N 1790 80 1820 80 {lab=gb}
N 1820 80 1830 80 {lab=gb}
N 1830 80 1830 100 {lab=gb}
N 1790 100 1830 100 {lab=gb}
N 2350 20 2350 40 {lab=vdd}
N 2310 20 2350 20 {lab=vdd}
N 2350 200 2350 220 {lab=vss}
N 2310 220 2350 220 {lab=vss}
N 2250 80 2290 80 {lab=senp}
N 2250 100 2290 100 {lab=senn}
N 2250 120 2290 120 {lab=vcm}
N 2250 140 2290 140 {lab=ibias}
N 2490 80 2530 80 {lab=cx}
C {lab_pin.sym} -240 -900 0 0 {name=l52 sig_type=std_logic lab=vdd}
N -200 -900 -200 -760 {lab=vdd}
N -200 -760 -200 -750 {lab=vdd}
N -200 -720 -190 -720 {lab=vdd}
N -190 -720 -190 -760 {lab=vdd}
N -190 -760 -200 -760 {lab=vdd}
N -280 -720 -240 -720 {lab=on}
C {lab_pin.sym} -280 -720 0 0 {name=l120 sig_type=std_logic lab=on}
N -200 -690 -200 -640 {lab=ibias}
C {lab_pin.sym} -200 -640 0 0 {name=l121 sig_type=std_logic lab=ibias}
N 440 -900 440 -870 {lab=vdd}
N 440 -810 440 -765 {lab=rpl}
N 440 -765 440 -750 {lab=rpl}
C {lab_wire.sym} 440 -765 0 1 {name=l122 sig_type=std_logic lab=rpl}
N 410 -900 410 -720 {lab=vdd}
N 410 -720 440 -720 {lab=vdd}
N 680 -900 680 -870 {lab=vdd}
N 680 -810 680 -765 {lab=rpq}
N 680 -765 680 -750 {lab=rpq}
C {lab_wire.sym} 680 -765 0 1 {name=l123 sig_type=std_logic lab=rpq}
N 650 -900 650 -720 {lab=vdd}
N 650 -720 680 -720 {lab=vdd}
N 1340 -900 1340 -870 {lab=vdd}
N 1340 -810 1340 -765 {lab=rl1}
N 1340 -765 1340 -750 {lab=rl1}
C {lab_wire.sym} 1340 -765 0 0 {name=l124 sig_type=std_logic lab=rl1}
N 1380 -900 1380 -720 {lab=vdd}
N 1340 -720 1380 -720 {lab=vdd}
N 1340 -600 1380 -600 {lab=vdd}
N 1380 -720 1380 -600 {lab=vdd}
N 2440 -900 2440 -870 {lab=vdd}
N 2440 -810 2440 -765 {lab=rl2}
N 2440 -765 2440 -750 {lab=rl2}
C {lab_wire.sym} 2440 -765 0 1 {name=l125 sig_type=std_logic lab=rl2}
N 2400 -900 2400 -720 {lab=vdd}
N 2400 -720 2440 -720 {lab=vdd}
N 2400 -600 2440 -600 {lab=vdd}
N 2400 -720 2400 -600 {lab=vdd}
N 1550 100 1590 100 {lab=ibias}
C {lab_pin.sym} 1550 100 0 0 {name=l126 sig_type=std_logic lab=ibias}
N 1550 120 1590 120 {lab=on}
C {lab_pin.sym} 1550 120 0 0 {name=l101 sig_type=std_logic lab=on}
T {units are 1.25 times MPB, 0.625 uA at tt} -80 -955 0 0 0.25 0.25 {}
T {Off, ibias goes to vdd, so every
PMOS mirror is cut off and no
node of the cell floats.} -330 -615 0 0 0.22 0.22 {}
T {the same drop at a
quarter of the current} 400 -280 0 0 0.22 0.22 {}
T {RPQ lowers pcas by about 50 mV,
which gives the degenerated
loads their headroom.} 640 -280 0 0 0.22 0.22 {}
T {About 0.16 V across RL1 and RL2 at tt
cuts the load noise by half.} 2660 -850 0 0 0.22 0.22 {}
T {OPERATING POINT AT TT} -600 -350 0 0 0.4 0.4 {}
T {1.2 V, 27 C, outputs at vcm
d1 0.22 V, s1 0.82 V, l1 0.78 V, rl1 1.03 V
pcas 0.33 V, ncas 0.43 V
load 2.59 uA, fold sink 2.32 uA, share 1.31 uA
pair 2.11 uA, tail 1.24 uA a side} -600 -305 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -495 0 0 {name=MPU1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -380 -525 -380 -555 {lab=vdd}
C {lab_pin.sym} -380 -555 0 1 {name=l901 sig_type=std_logic lab=vdd}
N -380 -495 -370 -495 {lab=vdd}
N -370 -495 -370 -535 {lab=vdd}
N -370 -535 -380 -535 {lab=vdd}
N -460 -495 -420 -495 {lab=on}
C {lab_pin.sym} -460 -495 0 0 {name=l902 sig_type=std_logic lab=on}
N -380 -465 -380 -435 {lab=outp}
C {lab_pin.sym} -380 -435 0 1 {name=l903 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} -230 -495 0 0 {name=MPU2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -210 -525 -210 -555 {lab=vdd}
C {lab_pin.sym} -210 -555 0 1 {name=l904 sig_type=std_logic lab=vdd}
N -210 -495 -200 -495 {lab=vdd}
N -200 -495 -200 -535 {lab=vdd}
N -200 -535 -210 -535 {lab=vdd}
N -290 -495 -250 -495 {lab=on}
C {lab_pin.sym} -290 -495 0 0 {name=l905 sig_type=std_logic lab=on}
N -210 -465 -210 -435 {lab=outn}
C {lab_pin.sym} -210 -435 0 1 {name=l906 sig_type=std_logic lab=outn}
T {Off, the outputs go to vdd.} -420 -405 0 0 0.22 0.22 {}
T {COMMON-MODE ACTUATOR, SLOW PART} -560 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 560 0 0 {name=MFS1
l=2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -460 530 -460 510 {lab=d1}
C {lab_pin.sym} -460 510 0 1 {name=l901 sig_type=std_logic lab=d1}
N -500 560 -520 560 {lab=cxs}
C {lab_pin.sym} -520 560 0 0 {name=l902 sig_type=std_logic lab=cxs}
N -460 590 -460 610 {lab=rfs1}
C {lab_pin.sym} -460 610 0 1 {name=l903 sig_type=std_logic lab=rfs1}
N -460 560 -440 560 {lab=vss}
C {lab_pin.sym} -440 560 0 1 {name=l904 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -460 700 0 0 {name=RFS1
w=1.0u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
N -460 670 -460 650 {lab=rfs1}
C {lab_pin.sym} -460 650 0 1 {name=l905 sig_type=std_logic lab=rfs1}
N -460 730 -460 750 {lab=vss}
C {lab_pin.sym} -460 750 0 1 {name=l906 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 560 0 0 {name=MFS2
l=2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -220 530 -220 510 {lab=d2}
C {lab_pin.sym} -220 510 0 1 {name=l907 sig_type=std_logic lab=d2}
N -260 560 -280 560 {lab=cxs}
C {lab_pin.sym} -280 560 0 0 {name=l908 sig_type=std_logic lab=cxs}
N -220 590 -220 610 {lab=rfs2}
C {lab_pin.sym} -220 610 0 1 {name=l909 sig_type=std_logic lab=rfs2}
N -220 560 -200 560 {lab=vss}
C {lab_pin.sym} -200 560 0 1 {name=l910 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -220 700 0 0 {name=RFS2
w=1.0u
l=25u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
N -220 670 -220 650 {lab=rfs2}
C {lab_pin.sym} -220 650 0 1 {name=l911 sig_type=std_logic lab=rfs2}
N -220 730 -220 750 {lab=vss}
C {lab_pin.sym} -220 750 0 1 {name=l912 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RLAG
w=0.625u
l=25u
model=rppd
body=vss
spiceprefix=X
b=15
m=1
}
N 0 530 0 510 {lab=cx}
C {lab_pin.sym} 0 510 0 1 {name=l913 sig_type=std_logic lab=cx}
N 0 590 0 610 {lab=cxs}
C {lab_pin.sym} 0 610 0 1 {name=l914 sig_type=std_logic lab=cxs}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 560 0 0 {name=MCL
l=17u
w=102u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 590 200 610 {lab=vss}
C {lab_pin.sym} 200 610 0 1 {name=l915 sig_type=std_logic lab=vss}
N 160 560 140 560 {lab=cxs}
C {lab_pin.sym} 140 560 0 0 {name=l916 sig_type=std_logic lab=cxs}
N 200 530 200 510 {lab=vss}
C {lab_pin.sym} 200 510 0 1 {name=l917 sig_type=std_logic lab=vss}
N 200 560 220 560 {lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l918 sig_type=std_logic lab=vss}
T {MFS1/MFS2 take 1.6 times the cx diode's current through the lag RLAG and MCL
(a 102/17 NMOS gate at about 0.3 V, which
leaks little into RLAG; at two thirds of that area the lag's pole-zero
pair sat at the output loop's crossover, and at four thirds the
common mode took too long to settle at start-up), so the loop keeps its full DC gain for the output
common mode while only MF1/MF2 (half the diode's current) act above the
lag corner. Together they are 2.1 times the diode, about 30% of the fold sinks.} -560 800 0 0 0.25 0.25 {}
T {CASCODE BIAS FOLLOWS THE ADAPTIVE CURRENT} 500 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 560 0 0 {name=MCA
l=10u
w=0.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 600 590 600 610 {lab=ncas}
C {lab_pin.sym} 600 610 0 1 {name=l919 sig_type=std_logic lab=ncas}
N 560 560 540 560 {lab=ga}
C {lab_pin.sym} 540 560 0 0 {name=l920 sig_type=std_logic lab=ga}
N 600 530 600 510 {lab=vdd}
C {lab_pin.sym} 600 510 0 1 {name=l921 sig_type=std_logic lab=vdd}
N 600 560 620 560 {lab=vdd}
C {lab_pin.sym} 620 560 0 1 {name=l922 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 560 0 0 {name=MCB
l=10u
w=0.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 590 800 610 {lab=ncas}
C {lab_pin.sym} 800 610 0 1 {name=l923 sig_type=std_logic lab=ncas}
N 760 560 740 560 {lab=gb}
C {lab_pin.sym} 740 560 0 0 {name=l924 sig_type=std_logic lab=gb}
N 800 530 800 510 {lab=vdd}
C {lab_pin.sym} 800 510 0 1 {name=l925 sig_type=std_logic lab=vdd}
N 800 560 820 560 {lab=vdd}
C {lab_pin.sym} 820 560 0 1 {name=l926 sig_type=std_logic lab=vdd}
T {1/25 copies of M12A/M12B into the ncas diode: at the full-scale peak
ncas rises with the adaptive current by about the cascodes' extra gate
drive, so d1/d2 keep the fold sinks' room in OTA1 and OTA2.} 500 660 0 0 0.25 0.25 {}
