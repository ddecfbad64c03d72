v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -140 -1240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -140 -300 0 1 {name=p3 lab=vss}
C {ipin.sym} 900 0 0 0 {name=p5 lab=on}
C {ipin.sym} -80 0 0 0 {name=p7 lab=on_n}
C {iopin.sym} 1420 -960 3 0 {name=p9 lab=ib1}
C {iopin.sym} 1660 -960 3 0 {name=p11 lab=ib2}
C {iopin.sym} 2300 -960 3 0 {name=p13 lab=ib3}
C {iopin.sym} 2540 -960 3 0 {name=p15 lab=ib4}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -1140 0 1 {name=MH1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -860 0 1 {name=MP1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -680 0 1 {name=MC2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -560 0 1 {name=MN2A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -480 0 1 {name=MN2B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -400 0 1 {name=MN2C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -1140 0 0 {name=MH2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 760 -1000 0 0 {name=R1
w=1u
l=60.8u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -860 0 0 {name=MP2
l=2u
w=10u
ng=2
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -680 0 0 {name=MC1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -560 0 0 {name=MN1A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -480 0 0 {name=MN1B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -400 0 0 {name=MN1C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -1140 0 1 {name=MH3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -860 0 1 {name=MP3
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -680 0 1 {name=MBA
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -560 0 1 {name=MBB
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -860 0 1 {name=MW1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -680 0 1 {name=MCO1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -560 0 1 {name=MO1A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -480 0 1 {name=MO1B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -400 0 1 {name=MO1C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -860 0 0 {name=MW2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -680 0 0 {name=MCO2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -560 0 0 {name=MO2A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -480 0 0 {name=MO2B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -400 0 0 {name=MO2C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -860 0 1 {name=MW3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -680 0 1 {name=MCO3
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -560 0 1 {name=MO3A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -480 0 1 {name=MO3B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -400 0 1 {name=MO3C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -860 0 0 {name=MW4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -680 0 0 {name=MCO4
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -560 0 0 {name=MO4A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -480 0 0 {name=MO4B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -400 0 0 {name=MO4C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 0 0 0 {name=MPE
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 140 0 0 {name=MPUA
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 220 0 0 {name=MPUB
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 300 0 0 {name=MPUC
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 380 0 0 {name=MPUD
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 460 0 0 {name=MPUE
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 540 0 0 {name=MPUF
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 720 0 0 {name=MSD
l=5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 560 0 0 {name=MS1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 720 0 0 {name=MS2
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPD
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 1 {name=MD1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 720 0 0 {name=MD2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 720 0 0 {name=MD3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {capa.sym} 2140 720 0 0 {name=C1
m=1
value=20f}
C {capa.sym} 2340 720 0 0 {name=C2
m=1
value=20f}
C {capa.sym} 2540 720 0 0 {name=C3
m=1
value=10f}
T {CORE} -320 -1340 0 0 0.3 0.3 {}
N 0 -1240 0 -1170 {lab=vdd}
N 0 -1110 0 -890 {lab=s3}
C {lab_wire.sym} 0 -1000 0 0 {name=l1 sig_type=std_logic lab=s3}
N 0 -830 0 -770 {lab=vcn}
N 0 -770 0 -710 {lab=vcn}
N 0 -530 0 -300 {lab=vss}
N 0 -1140 -100 -1140 {lab=vdd}
N 0 -860 -100 -860 {lab=vdd}
N -100 -860 -100 -1140 {lab=vdd}
N -100 -1140 -100 -1240 {lab=vdd}
N 0 -680 -100 -680 {lab=vss}
N 0 -560 -100 -560 {lab=vss}
N -100 -680 -100 -560 {lab=vss}
N -100 -560 -100 -300 {lab=vss}
N 40 -1140 80 -1140 {lab=on_n}
C {lab_pin.sym} 80 -1140 0 1 {name=l2 sig_type=std_logic lab=on_n}
N 0 -770 100 -770 {lab=vcn}
N 40 -680 100 -680 {lab=vcn}
N 40 -560 100 -560 {lab=vcn}
N 100 -770 100 -680 {lab=vcn}
N 100 -680 100 -560 {lab=vcn}
C {lab_wire.sym} 50 -770 0 1 {name=l3 sig_type=std_logic lab=vcn}
T {~0.55 V at tt} 8 -762 0 0 0.18 0.18 {}
T {header for the cascode bias} -130 -1146 0 1 0.2 0.2 {}
T {copy of MP1} -130 -866 0 1 0.2 0.2 {}
T {narrow diode, mirrors sit near 0.29 V} -130 -626 0 1 0.2 0.2 {}
N 520 -1240 520 -1170 {lab=vdd}
N 520 -1110 520 -890 {lab=s1}
C {lab_wire.sym} 520 -1000 0 0 {name=l4 sig_type=std_logic lab=s1}
N 520 -830 520 -800 {lab=vgp}
N 520 -800 520 -770 {lab=vgp}
N 520 -770 520 -710 {lab=vgp}
N 520 -650 520 -590 {lab=n2}
C {lab_wire.sym} 520 -620 0 0 {name=l5 sig_type=std_logic lab=n2}
N 520 -530 520 -510 {lab=}
N 520 -450 520 -430 {lab=}
N 520 -370 520 -300 {lab=vss}
N 520 -1140 420 -1140 {lab=vdd}
N 520 -860 420 -860 {lab=vdd}
N 420 -860 420 -1140 {lab=vdd}
N 420 -1140 420 -1240 {lab=vdd}
N 520 -680 420 -680 {lab=vss}
N 520 -560 420 -560 {lab=vss}
N 520 -480 420 -480 {lab=vss}
N 520 -400 420 -400 {lab=vss}
N 420 -680 420 -560 {lab=vss}
N 420 -560 420 -480 {lab=vss}
N 420 -480 420 -400 {lab=vss}
N 420 -400 420 -300 {lab=vss}
T {header, same drop as MH2} 390 -1146 0 1 0.2 0.2 {}
T {pair unit, W/L 5 for weak inversion} 390 -866 0 1 0.2 0.2 {}
T {cascode, holds MN2 drain at MN1 drain} 390 -686 0 1 0.2 0.2 {}
T {mirror, 3 x 10u in series} 390 -486 0 1 0.2 0.2 {}
N 40 -860 140 -860 {lab=vgp}
N 140 -860 140 -800 {lab=vgp}
N 140 -800 520 -800 {lab=vgp}
N 760 -1240 760 -1170 {lab=vdd}
N 760 -1110 760 -1030 {lab=rtop}
C {lab_wire.sym} 760 -1050 0 0 {name=l6 sig_type=std_logic lab=rtop}
N 760 -970 760 -890 {lab=src}
C {lab_wire.sym} 760 -910 0 0 {name=l7 sig_type=std_logic lab=src}
N 760 -830 760 -750 {lab=vgn}
N 760 -750 760 -710 {lab=vgn}
N 760 -650 760 -590 {lab=n1}
C {lab_wire.sym} 760 -620 0 1 {name=l8 sig_type=std_logic lab=n1}
N 760 -530 760 -510 {lab=}
N 760 -450 760 -430 {lab=}
N 760 -370 760 -300 {lab=vss}
N 760 -1140 860 -1140 {lab=vdd}
N 860 -1140 860 -1240 {lab=vdd}
N 760 -860 860 -860 {lab=vdd}
N 860 -860 860 -900 {lab=vdd}
C {lab_pin.sym} 860 -900 3 0 {name=l9 sig_type=std_logic lab=vdd}
N 760 -680 860 -680 {lab=vss}
N 760 -560 860 -560 {lab=vss}
N 760 -480 860 -480 {lab=vss}
N 760 -400 860 -400 {lab=vss}
N 860 -680 860 -560 {lab=vss}
N 860 -560 860 -480 {lab=vss}
N 860 -480 860 -400 {lab=vss}
N 860 -400 860 -300 {lab=vss}
T {header, same drop as MH1} 890 -1146 0 0 0.2 0.2 {}
T {IB = UT ln 8 / R1, 8 legs} 725 -1006 0 1 0.2 0.2 {}
T {8 pair units, K = 8} 890 -866 0 0 0.2 0.2 {}
T {cascode, L=4u for output resistance} 890 -686 0 0 0.2 0.2 {}
T {mirror, 45 um2 for 0.5% match} 890 -486 0 0 0.2 0.2 {}
N 0 -650 0 -590 {lab=}
N 560 -1140 720 -1140 {lab=on_n}
C {lab_wire.sym} 620 -1140 0 1 {name=l10 sig_type=std_logic lab=on_n}
N 560 -860 600 -860 {lab=vgp}
N 600 -860 720 -860 {lab=vgp}
C {lab_wire.sym} 650 -860 0 1 {name=l11 sig_type=std_logic lab=vgp}
T {~0.85 V at tt} 610 -850 0 0 0.18 0.18 {}
N 600 -860 600 -770 {lab=vgp}
N 600 -770 520 -770 {lab=vgp}
N 560 -680 720 -680 {lab=vcn}
C {lab_wire.sym} 570 -680 0 1 {name=l12 sig_type=std_logic lab=vcn}
N 760 -750 680 -750 {lab=vgn}
C {lab_wire.sym} 700 -750 0 1 {name=l13 sig_type=std_logic lab=vgn}
T {~0.44 V at tt} 672 -744 0 1 0.18 0.18 {}
N 680 -750 680 -560 {lab=vgn}
N 680 -560 680 -480 {lab=vgn}
N 680 -480 680 -400 {lab=vgn}
N 560 -560 680 -560 {lab=vgn}
N 680 -560 720 -560 {lab=vgn}
N 560 -480 680 -480 {lab=vgn}
N 680 -480 720 -480 {lab=vgn}
N 560 -400 680 -400 {lab=vgn}
N 680 -400 720 -400 {lab=vgn}
T {OUTPUTS} 1100 -1340 0 0 0.3 0.3 {}
N 1420 -890 1420 -960 {lab=ib1}
N 1420 -830 1420 -710 {lab=d1}
C {lab_wire.sym} 1420 -770 0 1 {name=l14 sig_type=std_logic lab=d1}
N 1420 -650 1420 -590 {lab=o1}
C {lab_wire.sym} 1420 -620 0 1 {name=l15 sig_type=std_logic lab=o1}
N 1420 -530 1420 -510 {lab=}
N 1420 -450 1420 -430 {lab=}
N 1420 -370 1420 -300 {lab=vss}
N 1420 -860 1320 -860 {lab=vss}
N 1420 -680 1320 -680 {lab=vss}
N 1420 -560 1320 -560 {lab=vss}
N 1420 -480 1320 -480 {lab=vss}
N 1420 -400 1320 -400 {lab=vss}
N 1320 -860 1320 -680 {lab=vss}
N 1320 -680 1320 -560 {lab=vss}
N 1320 -560 1320 -480 {lab=vss}
N 1320 -480 1320 -400 {lab=vss}
N 1320 -400 1320 -300 {lab=vss}
T {min L, highest Vt when off} 1290 -866 0 1 0.2 0.2 {}
T {cascode, as MC1} 1290 -686 0 1 0.2 0.2 {}
T {mirror, own instances} 1290 -486 0 1 0.2 0.2 {}
N 1660 -890 1660 -960 {lab=ib2}
N 1660 -830 1660 -710 {lab=d2}
C {lab_wire.sym} 1660 -770 0 0 {name=l16 sig_type=std_logic lab=d2}
N 1660 -650 1660 -590 {lab=o2}
C {lab_wire.sym} 1660 -620 0 0 {name=l17 sig_type=std_logic lab=o2}
N 1660 -530 1660 -510 {lab=}
N 1660 -450 1660 -430 {lab=}
N 1660 -370 1660 -300 {lab=vss}
N 1660 -860 1760 -860 {lab=vss}
N 1660 -680 1760 -680 {lab=vss}
N 1660 -560 1760 -560 {lab=vss}
N 1660 -480 1760 -480 {lab=vss}
N 1660 -400 1760 -400 {lab=vss}
N 1760 -860 1760 -680 {lab=vss}
N 1760 -680 1760 -560 {lab=vss}
N 1760 -560 1760 -480 {lab=vss}
N 1760 -480 1760 -400 {lab=vss}
N 1760 -400 1760 -300 {lab=vss}
T {min L, highest Vt when off} 1790 -866 0 0 0.2 0.2 {}
T {cascode, as MC1} 1790 -686 0 0 0.2 0.2 {}
T {mirror, own instances} 1790 -486 0 0 0.2 0.2 {}
N 2300 -890 2300 -960 {lab=ib3}
N 2300 -830 2300 -710 {lab=d3}
C {lab_wire.sym} 2300 -770 0 1 {name=l18 sig_type=std_logic lab=d3}
N 2300 -650 2300 -590 {lab=o3}
C {lab_wire.sym} 2300 -620 0 1 {name=l19 sig_type=std_logic lab=o3}
N 2300 -530 2300 -510 {lab=}
N 2300 -450 2300 -430 {lab=}
N 2300 -370 2300 -300 {lab=vss}
N 2300 -860 2200 -860 {lab=vss}
N 2300 -680 2200 -680 {lab=vss}
N 2300 -560 2200 -560 {lab=vss}
N 2300 -480 2200 -480 {lab=vss}
N 2300 -400 2200 -400 {lab=vss}
N 2200 -860 2200 -680 {lab=vss}
N 2200 -680 2200 -560 {lab=vss}
N 2200 -560 2200 -480 {lab=vss}
N 2200 -480 2200 -400 {lab=vss}
N 2200 -400 2200 -300 {lab=vss}
T {min L, highest Vt when off} 2170 -866 0 1 0.2 0.2 {}
T {cascode, as MC1} 2170 -686 0 1 0.2 0.2 {}
T {mirror, own instances} 2170 -486 0 1 0.2 0.2 {}
N 2540 -890 2540 -960 {lab=ib4}
N 2540 -830 2540 -710 {lab=d4}
C {lab_wire.sym} 2540 -770 0 0 {name=l20 sig_type=std_logic lab=d4}
N 2540 -650 2540 -590 {lab=o4}
C {lab_wire.sym} 2540 -620 0 0 {name=l21 sig_type=std_logic lab=o4}
N 2540 -530 2540 -510 {lab=}
N 2540 -450 2540 -430 {lab=}
N 2540 -370 2540 -300 {lab=vss}
N 2540 -860 2640 -860 {lab=vss}
N 2540 -680 2640 -680 {lab=vss}
N 2540 -560 2640 -560 {lab=vss}
N 2540 -480 2640 -480 {lab=vss}
N 2540 -400 2640 -400 {lab=vss}
N 2640 -860 2640 -680 {lab=vss}
N 2640 -680 2640 -560 {lab=vss}
N 2640 -560 2640 -480 {lab=vss}
N 2640 -480 2640 -400 {lab=vss}
N 2640 -400 2640 -300 {lab=vss}
T {min L, highest Vt when off} 2670 -866 0 0 0.2 0.2 {}
T {cascode, as MC1} 2670 -686 0 0 0.2 0.2 {}
T {mirror, own instances} 2670 -486 0 0 0.2 0.2 {}
N 1460 -860 1620 -860 {lab=on}
C {lab_wire.sym} 1480 -860 0 1 {name=l22 sig_type=std_logic lab=on}
N 1460 -680 1620 -680 {lab=vcn}
C {lab_wire.sym} 1480 -680 0 1 {name=l23 sig_type=std_logic lab=vcn}
N 1540 -560 1540 -480 {lab=vgn}
N 1540 -480 1540 -400 {lab=vgn}
N 1460 -560 1540 -560 {lab=vgn}
N 1540 -560 1620 -560 {lab=vgn}
N 1460 -480 1540 -480 {lab=vgn}
N 1540 -480 1620 -480 {lab=vgn}
N 1460 -400 1540 -400 {lab=vgn}
N 1540 -400 1620 -400 {lab=vgn}
C {lab_wire.sym} 1480 -560 0 1 {name=l24 sig_type=std_logic lab=vgn}
N 2340 -860 2500 -860 {lab=on}
C {lab_wire.sym} 2360 -860 0 1 {name=l25 sig_type=std_logic lab=on}
N 2340 -680 2500 -680 {lab=vcn}
C {lab_wire.sym} 2360 -680 0 1 {name=l26 sig_type=std_logic lab=vcn}
N 2420 -560 2420 -480 {lab=vgn}
N 2420 -480 2420 -400 {lab=vgn}
N 2340 -560 2420 -560 {lab=vgn}
N 2420 -560 2500 -560 {lab=vgn}
N 2340 -480 2420 -480 {lab=vgn}
N 2420 -480 2500 -480 {lab=vgn}
N 2340 -400 2420 -400 {lab=vgn}
N 2420 -400 2500 -400 {lab=vgn}
C {lab_wire.sym} 2360 -560 0 1 {name=l27 sig_type=std_logic lab=vgn}
N -100 -1240 0 -1240 {lab=vdd}
N 0 -1240 420 -1240 {lab=vdd}
N 420 -1240 520 -1240 {lab=vdd}
N 520 -1240 760 -1240 {lab=vdd}
N 760 -1240 860 -1240 {lab=vdd}
N -100 -1240 -140 -1240 {lab=vdd}
N -100 -300 0 -300 {lab=vss}
N 0 -300 420 -300 {lab=vss}
N 420 -300 520 -300 {lab=vss}
N 520 -300 760 -300 {lab=vss}
N 760 -300 860 -300 {lab=vss}
N 860 -300 1320 -300 {lab=vss}
N 1320 -300 1420 -300 {lab=vss}
N 1420 -300 1660 -300 {lab=vss}
N 1660 -300 1760 -300 {lab=vss}
N 1760 -300 2200 -300 {lab=vss}
N 2200 -300 2300 -300 {lab=vss}
N 2300 -300 2540 -300 {lab=vss}
N 2540 -300 2640 -300 {lab=vss}
N -100 -300 -140 -300 {lab=vss}
T {START-UP} -320 -200 0 0 0.3 0.3 {}
N 0 -100 0 -30 {lab=vdd}
N 0 30 0 110 {lab=pe}
C {lab_wire.sym} 0 80 0 0 {name=l28 sig_type=std_logic lab=pe}
N 0 170 0 190 {lab=}
N 0 250 0 270 {lab=}
N 0 330 0 350 {lab=}
N 0 410 0 430 {lab=}
N 0 490 0 510 {lab=}
N 0 570 0 620 {lab=x}
N 0 620 0 690 {lab=x}
N 0 750 0 840 {lab=vss}
N -40 0 -80 0 {lab=on_n}
N -40 140 -60 140 {lab=vcn}
N -40 220 -60 220 {lab=vcn}
N -40 300 -60 300 {lab=vcn}
N -40 380 -60 380 {lab=vcn}
N -40 460 -60 460 {lab=vcn}
N -40 540 -60 540 {lab=vcn}
N -60 140 -60 220 {lab=vcn}
N -60 220 -60 300 {lab=vcn}
N -60 300 -60 340 {lab=vcn}
N -60 340 -60 380 {lab=vcn}
N -60 380 -60 460 {lab=vcn}
N -60 460 -60 540 {lab=vcn}
N -60 340 -100 340 {lab=vcn}
C {lab_pin.sym} -100 340 0 0 {name=l29 sig_type=std_logic lab=vcn}
N -40 720 -80 720 {lab=vgn}
C {lab_pin.sym} -80 720 0 0 {name=l30 sig_type=std_logic lab=vgn}
N 0 0 100 0 {lab=vdd}
N 0 140 100 140 {lab=vdd}
N 0 220 100 220 {lab=vdd}
N 0 300 100 300 {lab=vdd}
N 0 380 100 380 {lab=vdd}
N 0 460 100 460 {lab=vdd}
N 0 540 100 540 {lab=vdd}
N 100 540 100 460 {lab=vdd}
N 100 460 100 380 {lab=vdd}
N 100 380 100 300 {lab=vdd}
N 100 300 100 220 {lab=vdd}
N 100 220 100 140 {lab=vdd}
N 100 140 100 0 {lab=vdd}
N 100 0 100 -100 {lab=vdd}
N 0 720 100 720 {lab=vss}
N 100 720 100 840 {lab=vss}
T {enables the pull-up} 130 -6 0 0 0.2 0.2 {}
T {weak pull-up, 6 x 10u, fades as vcn rises} 130 334 0 0 0.2 0.2 {}
T {senses vgn, outruns MPU} 130 714 0 0 0.2 0.2 {}
N 0 620 380 620 {lab=x}
C {lab_wire.sym} 200 620 0 1 {name=l31 sig_type=std_logic lab=x}
T {~0 V at tt} 180 630 0 0 0.18 0.18 {}
N 420 560 380 560 {lab=x}
N 380 560 380 620 {lab=x}
N 380 620 380 720 {lab=x}
N 380 720 420 720 {lab=x}
N 460 530 460 480 {lab=vgp}
C {lab_pin.sym} 460 480 3 0 {name=l32 sig_type=std_logic lab=vgp}
N 460 590 460 690 {lab=sx}
C {lab_wire.sym} 460 640 0 0 {name=l33 sig_type=std_logic lab=sx}
N 460 750 460 840 {lab=vss}
N 460 560 560 560 {lab=vss}
N 560 560 560 720 {lab=vss}
N 560 720 560 840 {lab=vss}
N 460 720 560 720 {lab=vss}
T {kick, min L leaks least} 590 554 0 0 0.2 0.2 {}
T {long tail limits the kick} 590 714 0 0 0.2 0.2 {}
T {POWER-DOWN} 860 -200 0 0 0.3 0.3 {}
N 980 -100 980 -30 {lab=vdd}
N 980 30 980 110 {lab=vgp}
C {lab_pin.sym} 980 110 1 0 {name=l34 sig_type=std_logic lab=vgp}
N 940 0 900 0 {lab=on}
N 980 0 1080 0 {lab=vdd}
N 1080 0 1080 -100 {lab=vdd}
T {holds vgp at vdd when off} 1110 -6 0 0 0.2 0.2 {}
N 1100 690 1100 640 {lab=vgn}
C {lab_pin.sym} 1100 640 3 0 {name=l35 sig_type=std_logic lab=vgn}
N 1100 750 1100 840 {lab=vss}
N 1100 720 1000 720 {lab=vss}
N 1000 720 1000 840 {lab=vss}
N 1340 690 1340 640 {lab=vcn}
C {lab_pin.sym} 1340 640 3 0 {name=l36 sig_type=std_logic lab=vcn}
N 1340 750 1340 840 {lab=vss}
N 1340 720 1440 720 {lab=vss}
N 1440 720 1440 840 {lab=vss}
N 1780 690 1780 640 {lab=x}
C {lab_pin.sym} 1780 640 3 0 {name=l37 sig_type=std_logic lab=x}
N 1780 750 1780 840 {lab=vss}
N 1780 720 1880 720 {lab=vss}
N 1880 720 1880 840 {lab=vss}
N 1140 720 1300 720 {lab=on_n}
C {lab_wire.sym} 1160 720 0 1 {name=l38 sig_type=std_logic lab=on_n}
N 1740 720 1700 720 {lab=on_n}
C {lab_pin.sym} 1700 720 0 0 {name=l39 sig_type=std_logic lab=on_n}
T {min L, least leakage} 970 714 0 1 0.2 0.2 {}
T {min L, least leakage} 1470 714 0 0 0.2 0.2 {}
T {keeps the kick off} 1910 714 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 2080 540 0 0 0.3 0.3 {}
N 2140 690 2140 640 {lab=vgn}
C {lab_pin.sym} 2140 640 3 0 {name=l40 sig_type=std_logic lab=vgn}
N 2140 750 2140 840 {lab=vss}
T {estimated wire load} 2155 770 0 0 0.2 0.2 {}
N 2340 690 2340 640 {lab=vcn}
C {lab_pin.sym} 2340 640 3 0 {name=l41 sig_type=std_logic lab=vcn}
N 2340 750 2340 840 {lab=vss}
T {estimated wire load} 2355 770 0 0 0.2 0.2 {}
N 2540 690 2540 640 {lab=vgp}
C {lab_pin.sym} 2540 640 3 0 {name=l42 sig_type=std_logic lab=vgp}
N 2540 750 2540 840 {lab=vss}
T {estimated wire load} 2555 770 0 0 0.2 0.2 {}
N -100 -100 0 -100 {lab=vdd}
N 0 -100 100 -100 {lab=vdd}
N 100 -100 980 -100 {lab=vdd}
N 980 -100 1080 -100 {lab=vdd}
C {lab_pin.sym} -100 -100 0 0 {name=l43 sig_type=std_logic lab=vdd}
N -100 840 0 840 {lab=vss}
N 0 840 100 840 {lab=vss}
N 100 840 460 840 {lab=vss}
N 460 840 560 840 {lab=vss}
N 560 840 1000 840 {lab=vss}
N 1000 840 1100 840 {lab=vss}
N 1100 840 1340 840 {lab=vss}
N 1340 840 1440 840 {lab=vss}
N 1440 840 1780 840 {lab=vss}
N 1780 840 1880 840 {lab=vss}
N 1880 840 2140 840 {lab=vss}
N 2140 840 2340 840 {lab=vss}
N 2340 840 2540 840 {lab=vss}
C {lab_pin.sym} -100 840 0 0 {name=l44 sig_type=std_logic lab=vss}
