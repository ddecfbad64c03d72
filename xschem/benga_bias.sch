v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
N -400 -1000 -360 -1000 {lab=vdd}
C {lab_pin.sym} -360 -1000 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -960 0 0 {name=p3 lab=vss}
N -400 -960 -360 -960 {lab=vss}
C {lab_pin.sym} -360 -960 0 1 {name=l4 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -920 0 0 {name=p5 lab=on}
N -400 -920 -360 -920 {lab=on}
C {lab_pin.sym} -360 -920 0 1 {name=l6 sig_type=std_logic lab=on}
C {ipin.sym} -400 -880 0 0 {name=p7 lab=on_n}
N -400 -880 -360 -880 {lab=on_n}
C {lab_pin.sym} -360 -880 0 1 {name=l8 sig_type=std_logic lab=on_n}
C {iopin.sym} -400 -840 0 0 {name=p9 lab=ib1}
N -400 -840 -360 -840 {lab=ib1}
C {lab_pin.sym} -360 -840 0 1 {name=l10 sig_type=std_logic lab=ib1}
C {iopin.sym} -400 -800 0 0 {name=p11 lab=ib2}
N -400 -800 -360 -800 {lab=ib2}
C {lab_pin.sym} -360 -800 0 1 {name=l12 sig_type=std_logic lab=ib2}
C {iopin.sym} -400 -760 0 0 {name=p13 lab=ib3}
N -400 -760 -360 -760 {lab=ib3}
C {lab_pin.sym} -360 -760 0 1 {name=l14 sig_type=std_logic lab=ib3}
C {iopin.sym} -400 -720 0 0 {name=p15 lab=ib4}
N -400 -720 -360 -720 {lab=ib4}
C {lab_pin.sym} -360 -720 0 1 {name=l16 sig_type=std_logic lab=ib4}
T {CORE} 40 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1000 0 0 {name=MH1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -1000 60 -1000 {lab=on_n}
C {lab_pin.sym} 60 -1000 0 0 {name=l17 sig_type=std_logic lab=on_n}
N 120 -1030 120 -1060 {lab=vdd}
C {lab_pin.sym} 120 -1060 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 120 -970 120 -940 {lab=s1}
C {lab_pin.sym} 120 -940 0 1 {name=l19 sig_type=std_logic lab=s1}
N 120 -1000 190 -1000 {lab=vdd}
C {lab_pin.sym} 190 -1000 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {header, same drop as MH2} 40 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -840 0 0 {name=MP1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 -840 60 -840 {lab=vgp}
C {lab_pin.sym} 60 -840 0 0 {name=l21 sig_type=std_logic lab=vgp}
N 120 -870 120 -900 {lab=s1}
C {lab_pin.sym} 120 -900 0 1 {name=l22 sig_type=std_logic lab=s1}
N 120 -810 120 -780 {lab=vgp}
C {lab_pin.sym} 120 -780 0 1 {name=l23 sig_type=std_logic lab=vgp}
N 120 -840 190 -840 {lab=vdd}
C {lab_pin.sym} 190 -840 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {pair unit, W/L 5 for weak inversion} 40 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -680 0 0 {name=MC2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -680 60 -680 {lab=vcn}
C {lab_pin.sym} 60 -680 0 0 {name=l25 sig_type=std_logic lab=vcn}
N 120 -710 120 -740 {lab=vgp}
C {lab_pin.sym} 120 -740 0 1 {name=l26 sig_type=std_logic lab=vgp}
N 120 -650 120 -620 {lab=n2}
C {lab_pin.sym} 120 -620 0 1 {name=l27 sig_type=std_logic lab=n2}
N 120 -680 190 -680 {lab=vss}
C {lab_pin.sym} 190 -680 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode, holds MN2 drain at MN1 drain} 40 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -520 0 0 {name=MN2A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -520 60 -520 {lab=vgn}
C {lab_pin.sym} 60 -520 0 0 {name=l29 sig_type=std_logic lab=vgn}
N 120 -520 190 -520 {lab=vss}
C {lab_pin.sym} 190 -520 0 1 {name=l30 sig_type=std_logic lab=vss}
N 120 -550 120 -580 {lab=n2}
C {lab_pin.sym} 120 -580 0 1 {name=l31 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MN2B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -400 60 -400 {lab=vgn}
C {lab_pin.sym} 60 -400 0 0 {name=l32 sig_type=std_logic lab=vgn}
N 120 -400 190 -400 {lab=vss}
C {lab_pin.sym} 190 -400 0 1 {name=l33 sig_type=std_logic lab=vss}
N 120 -490 120 -430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=MN2C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 -280 60 -280 {lab=vgn}
C {lab_pin.sym} 60 -280 0 0 {name=l34 sig_type=std_logic lab=vgn}
N 120 -280 190 -280 {lab=vss}
C {lab_pin.sym} 190 -280 0 1 {name=l35 sig_type=std_logic lab=vss}
N 120 -370 120 -310 {}
N 120 -250 120 -220 {lab=vss}
C {lab_pin.sym} 120 -220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {mirror, 3 x 10u in series} 40 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -1000 0 0 {name=MH2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 -1000 380 -1000 {lab=on_n}
C {lab_pin.sym} 380 -1000 0 0 {name=l37 sig_type=std_logic lab=on_n}
N 440 -1030 440 -1060 {lab=vdd}
C {lab_pin.sym} 440 -1060 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 440 -970 440 -940 {lab=rtop}
C {lab_pin.sym} 440 -940 0 1 {name=l39 sig_type=std_logic lab=rtop}
N 440 -1000 510 -1000 {lab=vdd}
C {lab_pin.sym} 510 -1000 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {header, same drop as MH1} 360 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 -860 0 0 {name=R1
w=1u
l=60.8u
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
N 440 -890 440 -920 {lab=rtop}
C {lab_pin.sym} 440 -920 0 1 {name=l41 sig_type=std_logic lab=rtop}
N 440 -830 440 -800 {lab=src}
C {lab_pin.sym} 440 -800 0 1 {name=l42 sig_type=std_logic lab=src}
T {IB = UT ln 8 / R1, 8 legs} 380 -785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -680 0 0 {name=MP2
l=2u
w=10u
ng=2
m=8
model=sg13_lv_pmos
spiceprefix=X
}
N 400 -680 380 -680 {lab=vgp}
C {lab_pin.sym} 380 -680 0 0 {name=l43 sig_type=std_logic lab=vgp}
N 440 -710 440 -740 {lab=src}
C {lab_pin.sym} 440 -740 0 1 {name=l44 sig_type=std_logic lab=src}
N 440 -650 440 -620 {lab=vgn}
C {lab_pin.sym} 440 -620 0 1 {name=l45 sig_type=std_logic lab=vgn}
N 440 -680 510 -680 {lab=vdd}
C {lab_pin.sym} 510 -680 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {8 pair units, K = 8} 360 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -520 0 0 {name=MC1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 -520 380 -520 {lab=vcn}
C {lab_pin.sym} 380 -520 0 0 {name=l47 sig_type=std_logic lab=vcn}
N 440 -550 440 -580 {lab=vgn}
C {lab_pin.sym} 440 -580 0 1 {name=l48 sig_type=std_logic lab=vgn}
N 440 -490 440 -460 {lab=n1}
C {lab_pin.sym} 440 -460 0 1 {name=l49 sig_type=std_logic lab=n1}
N 440 -520 510 -520 {lab=vss}
C {lab_pin.sym} 510 -520 0 1 {name=l50 sig_type=std_logic lab=vss}
T {cascode, L=4u for output resistance} 360 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -360 0 0 {name=MN1A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 -360 380 -360 {lab=vgn}
C {lab_pin.sym} 380 -360 0 0 {name=l51 sig_type=std_logic lab=vgn}
N 440 -360 510 -360 {lab=vss}
C {lab_pin.sym} 510 -360 0 1 {name=l52 sig_type=std_logic lab=vss}
N 440 -390 440 -420 {lab=n1}
C {lab_pin.sym} 440 -420 0 1 {name=l53 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -240 0 0 {name=MN1B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 -240 380 -240 {lab=vgn}
C {lab_pin.sym} 380 -240 0 0 {name=l54 sig_type=std_logic lab=vgn}
N 440 -240 510 -240 {lab=vss}
C {lab_pin.sym} 510 -240 0 1 {name=l55 sig_type=std_logic lab=vss}
N 440 -330 440 -270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=MN1C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 -120 380 -120 {lab=vgn}
C {lab_pin.sym} 380 -120 0 0 {name=l56 sig_type=std_logic lab=vgn}
N 440 -120 510 -120 {lab=vss}
C {lab_pin.sym} 510 -120 0 1 {name=l57 sig_type=std_logic lab=vss}
N 440 -210 440 -150 {}
N 440 -90 440 -60 {lab=vss}
C {lab_pin.sym} 440 -60 0 1 {name=l58 sig_type=std_logic lab=vss}
T {mirror, 45 um2 for 0.5% match} 360 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -1000 0 0 {name=MH3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -1000 700 -1000 {lab=on_n}
C {lab_pin.sym} 700 -1000 0 0 {name=l59 sig_type=std_logic lab=on_n}
N 760 -1030 760 -1060 {lab=vdd}
C {lab_pin.sym} 760 -1060 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 760 -970 760 -940 {lab=s3}
C {lab_pin.sym} 760 -940 0 1 {name=l61 sig_type=std_logic lab=s3}
N 760 -1000 830 -1000 {lab=vdd}
C {lab_pin.sym} 830 -1000 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {header for the cascode bias} 680 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -840 0 0 {name=MP3
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -840 700 -840 {lab=vgp}
C {lab_pin.sym} 700 -840 0 0 {name=l63 sig_type=std_logic lab=vgp}
N 760 -870 760 -900 {lab=s3}
C {lab_pin.sym} 760 -900 0 1 {name=l64 sig_type=std_logic lab=s3}
N 760 -810 760 -780 {lab=vcn}
C {lab_pin.sym} 760 -780 0 1 {name=l65 sig_type=std_logic lab=vcn}
N 760 -840 830 -840 {lab=vdd}
C {lab_pin.sym} 830 -840 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {copy of MP1} 680 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -680 0 0 {name=MBA
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -680 700 -680 {lab=vcn}
C {lab_pin.sym} 700 -680 0 0 {name=l67 sig_type=std_logic lab=vcn}
N 760 -680 830 -680 {lab=vss}
C {lab_pin.sym} 830 -680 0 1 {name=l68 sig_type=std_logic lab=vss}
N 760 -710 760 -740 {lab=vcn}
C {lab_pin.sym} 760 -740 0 1 {name=l69 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -560 0 0 {name=MBB
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -560 700 -560 {lab=vcn}
C {lab_pin.sym} 700 -560 0 0 {name=l70 sig_type=std_logic lab=vcn}
N 760 -560 830 -560 {lab=vss}
C {lab_pin.sym} 830 -560 0 1 {name=l71 sig_type=std_logic lab=vss}
N 760 -650 760 -590 {}
N 760 -530 760 -500 {lab=vss}
C {lab_pin.sym} 760 -500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {narrow diode, mirrors sit near 0.27 V} 680 -485 0 0 0.2 0.2 {}
T {OUTPUTS} 1000 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -1000 0 0 {name=MW1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1040 -1000 1020 -1000 {lab=on}
C {lab_pin.sym} 1020 -1000 0 0 {name=l73 sig_type=std_logic lab=on}
N 1080 -1030 1080 -1060 {lab=ib1}
C {lab_pin.sym} 1080 -1060 0 1 {name=l74 sig_type=std_logic lab=ib1}
N 1080 -970 1080 -940 {lab=d1}
C {lab_pin.sym} 1080 -940 0 1 {name=l75 sig_type=std_logic lab=d1}
N 1080 -1000 1150 -1000 {lab=vss}
C {lab_pin.sym} 1150 -1000 0 1 {name=l76 sig_type=std_logic lab=vss}
T {min L, highest Vt when off} 1000 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -840 0 0 {name=MCO1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1040 -840 1020 -840 {lab=vcn}
C {lab_pin.sym} 1020 -840 0 0 {name=l77 sig_type=std_logic lab=vcn}
N 1080 -870 1080 -900 {lab=d1}
C {lab_pin.sym} 1080 -900 0 1 {name=l78 sig_type=std_logic lab=d1}
N 1080 -810 1080 -780 {lab=o1}
C {lab_pin.sym} 1080 -780 0 1 {name=l79 sig_type=std_logic lab=o1}
N 1080 -840 1150 -840 {lab=vss}
C {lab_pin.sym} 1150 -840 0 1 {name=l80 sig_type=std_logic lab=vss}
T {cascode, as MC1} 1000 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -680 0 0 {name=MO1A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1040 -680 1020 -680 {lab=vgn}
C {lab_pin.sym} 1020 -680 0 0 {name=l81 sig_type=std_logic lab=vgn}
N 1080 -680 1150 -680 {lab=vss}
C {lab_pin.sym} 1150 -680 0 1 {name=l82 sig_type=std_logic lab=vss}
N 1080 -710 1080 -740 {lab=o1}
C {lab_pin.sym} 1080 -740 0 1 {name=l83 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -560 0 0 {name=MO1B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1040 -560 1020 -560 {lab=vgn}
C {lab_pin.sym} 1020 -560 0 0 {name=l84 sig_type=std_logic lab=vgn}
N 1080 -560 1150 -560 {lab=vss}
C {lab_pin.sym} 1150 -560 0 1 {name=l85 sig_type=std_logic lab=vss}
N 1080 -650 1080 -590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -440 0 0 {name=MO1C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1040 -440 1020 -440 {lab=vgn}
C {lab_pin.sym} 1020 -440 0 0 {name=l86 sig_type=std_logic lab=vgn}
N 1080 -440 1150 -440 {lab=vss}
C {lab_pin.sym} 1150 -440 0 1 {name=l87 sig_type=std_logic lab=vss}
N 1080 -530 1080 -470 {}
N 1080 -410 1080 -380 {lab=vss}
C {lab_pin.sym} 1080 -380 0 1 {name=l88 sig_type=std_logic lab=vss}
T {mirror, own instances} 1000 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -1000 0 0 {name=MW2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1360 -1000 1340 -1000 {lab=on}
C {lab_pin.sym} 1340 -1000 0 0 {name=l89 sig_type=std_logic lab=on}
N 1400 -1030 1400 -1060 {lab=ib2}
C {lab_pin.sym} 1400 -1060 0 1 {name=l90 sig_type=std_logic lab=ib2}
N 1400 -970 1400 -940 {lab=d2}
C {lab_pin.sym} 1400 -940 0 1 {name=l91 sig_type=std_logic lab=d2}
N 1400 -1000 1470 -1000 {lab=vss}
C {lab_pin.sym} 1470 -1000 0 1 {name=l92 sig_type=std_logic lab=vss}
T {min L, highest Vt when off} 1320 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -840 0 0 {name=MCO2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1360 -840 1340 -840 {lab=vcn}
C {lab_pin.sym} 1340 -840 0 0 {name=l93 sig_type=std_logic lab=vcn}
N 1400 -870 1400 -900 {lab=d2}
C {lab_pin.sym} 1400 -900 0 1 {name=l94 sig_type=std_logic lab=d2}
N 1400 -810 1400 -780 {lab=o2}
C {lab_pin.sym} 1400 -780 0 1 {name=l95 sig_type=std_logic lab=o2}
N 1400 -840 1470 -840 {lab=vss}
C {lab_pin.sym} 1470 -840 0 1 {name=l96 sig_type=std_logic lab=vss}
T {cascode, as MC1} 1320 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -680 0 0 {name=MO2A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1360 -680 1340 -680 {lab=vgn}
C {lab_pin.sym} 1340 -680 0 0 {name=l97 sig_type=std_logic lab=vgn}
N 1400 -680 1470 -680 {lab=vss}
C {lab_pin.sym} 1470 -680 0 1 {name=l98 sig_type=std_logic lab=vss}
N 1400 -710 1400 -740 {lab=o2}
C {lab_pin.sym} 1400 -740 0 1 {name=l99 sig_type=std_logic lab=o2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -560 0 0 {name=MO2B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1360 -560 1340 -560 {lab=vgn}
C {lab_pin.sym} 1340 -560 0 0 {name=l100 sig_type=std_logic lab=vgn}
N 1400 -560 1470 -560 {lab=vss}
C {lab_pin.sym} 1470 -560 0 1 {name=l101 sig_type=std_logic lab=vss}
N 1400 -650 1400 -590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -440 0 0 {name=MO2C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1360 -440 1340 -440 {lab=vgn}
C {lab_pin.sym} 1340 -440 0 0 {name=l102 sig_type=std_logic lab=vgn}
N 1400 -440 1470 -440 {lab=vss}
C {lab_pin.sym} 1470 -440 0 1 {name=l103 sig_type=std_logic lab=vss}
N 1400 -530 1400 -470 {}
N 1400 -410 1400 -380 {lab=vss}
C {lab_pin.sym} 1400 -380 0 1 {name=l104 sig_type=std_logic lab=vss}
T {mirror, own instances} 1320 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -1000 0 0 {name=MW3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -1000 1660 -1000 {lab=on}
C {lab_pin.sym} 1660 -1000 0 0 {name=l105 sig_type=std_logic lab=on}
N 1720 -1030 1720 -1060 {lab=ib3}
C {lab_pin.sym} 1720 -1060 0 1 {name=l106 sig_type=std_logic lab=ib3}
N 1720 -970 1720 -940 {lab=d3}
C {lab_pin.sym} 1720 -940 0 1 {name=l107 sig_type=std_logic lab=d3}
N 1720 -1000 1790 -1000 {lab=vss}
C {lab_pin.sym} 1790 -1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {min L, highest Vt when off} 1640 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -840 0 0 {name=MCO3
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -840 1660 -840 {lab=vcn}
C {lab_pin.sym} 1660 -840 0 0 {name=l109 sig_type=std_logic lab=vcn}
N 1720 -870 1720 -900 {lab=d3}
C {lab_pin.sym} 1720 -900 0 1 {name=l110 sig_type=std_logic lab=d3}
N 1720 -810 1720 -780 {lab=o3}
C {lab_pin.sym} 1720 -780 0 1 {name=l111 sig_type=std_logic lab=o3}
N 1720 -840 1790 -840 {lab=vss}
C {lab_pin.sym} 1790 -840 0 1 {name=l112 sig_type=std_logic lab=vss}
T {cascode, as MC1} 1640 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -680 0 0 {name=MO3A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -680 1660 -680 {lab=vgn}
C {lab_pin.sym} 1660 -680 0 0 {name=l113 sig_type=std_logic lab=vgn}
N 1720 -680 1790 -680 {lab=vss}
C {lab_pin.sym} 1790 -680 0 1 {name=l114 sig_type=std_logic lab=vss}
N 1720 -710 1720 -740 {lab=o3}
C {lab_pin.sym} 1720 -740 0 1 {name=l115 sig_type=std_logic lab=o3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -560 0 0 {name=MO3B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -560 1660 -560 {lab=vgn}
C {lab_pin.sym} 1660 -560 0 0 {name=l116 sig_type=std_logic lab=vgn}
N 1720 -560 1790 -560 {lab=vss}
C {lab_pin.sym} 1790 -560 0 1 {name=l117 sig_type=std_logic lab=vss}
N 1720 -650 1720 -590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -440 0 0 {name=MO3C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -440 1660 -440 {lab=vgn}
C {lab_pin.sym} 1660 -440 0 0 {name=l118 sig_type=std_logic lab=vgn}
N 1720 -440 1790 -440 {lab=vss}
C {lab_pin.sym} 1790 -440 0 1 {name=l119 sig_type=std_logic lab=vss}
N 1720 -530 1720 -470 {}
N 1720 -410 1720 -380 {lab=vss}
C {lab_pin.sym} 1720 -380 0 1 {name=l120 sig_type=std_logic lab=vss}
T {mirror, own instances} 1640 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -1000 0 0 {name=MW4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2000 -1000 1980 -1000 {lab=on}
C {lab_pin.sym} 1980 -1000 0 0 {name=l121 sig_type=std_logic lab=on}
N 2040 -1030 2040 -1060 {lab=ib4}
C {lab_pin.sym} 2040 -1060 0 1 {name=l122 sig_type=std_logic lab=ib4}
N 2040 -970 2040 -940 {lab=d4}
C {lab_pin.sym} 2040 -940 0 1 {name=l123 sig_type=std_logic lab=d4}
N 2040 -1000 2110 -1000 {lab=vss}
C {lab_pin.sym} 2110 -1000 0 1 {name=l124 sig_type=std_logic lab=vss}
T {min L, highest Vt when off} 1960 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -840 0 0 {name=MCO4
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2000 -840 1980 -840 {lab=vcn}
C {lab_pin.sym} 1980 -840 0 0 {name=l125 sig_type=std_logic lab=vcn}
N 2040 -870 2040 -900 {lab=d4}
C {lab_pin.sym} 2040 -900 0 1 {name=l126 sig_type=std_logic lab=d4}
N 2040 -810 2040 -780 {lab=o4}
C {lab_pin.sym} 2040 -780 0 1 {name=l127 sig_type=std_logic lab=o4}
N 2040 -840 2110 -840 {lab=vss}
C {lab_pin.sym} 2110 -840 0 1 {name=l128 sig_type=std_logic lab=vss}
T {cascode, as MC1} 1960 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -680 0 0 {name=MO4A
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2000 -680 1980 -680 {lab=vgn}
C {lab_pin.sym} 1980 -680 0 0 {name=l129 sig_type=std_logic lab=vgn}
N 2040 -680 2110 -680 {lab=vss}
C {lab_pin.sym} 2110 -680 0 1 {name=l130 sig_type=std_logic lab=vss}
N 2040 -710 2040 -740 {lab=o4}
C {lab_pin.sym} 2040 -740 0 1 {name=l131 sig_type=std_logic lab=o4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -560 0 0 {name=MO4B
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2000 -560 1980 -560 {lab=vgn}
C {lab_pin.sym} 1980 -560 0 0 {name=l132 sig_type=std_logic lab=vgn}
N 2040 -560 2110 -560 {lab=vss}
C {lab_pin.sym} 2110 -560 0 1 {name=l133 sig_type=std_logic lab=vss}
N 2040 -650 2040 -590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -440 0 0 {name=MO4C
l=10u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2000 -440 1980 -440 {lab=vgn}
C {lab_pin.sym} 1980 -440 0 0 {name=l134 sig_type=std_logic lab=vgn}
N 2040 -440 2110 -440 {lab=vss}
C {lab_pin.sym} 2110 -440 0 1 {name=l135 sig_type=std_logic lab=vss}
N 2040 -530 2040 -470 {}
N 2040 -410 2040 -380 {lab=vss}
C {lab_pin.sym} 2040 -380 0 1 {name=l136 sig_type=std_logic lab=vss}
T {mirror, own instances} 1960 -365 0 0 0.2 0.2 {}
T {START-UP} 1000 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -40 0 0 {name=MPE
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1040 -40 1020 -40 {lab=on_n}
C {lab_pin.sym} 1020 -40 0 0 {name=l137 sig_type=std_logic lab=on_n}
N 1080 -70 1080 -100 {lab=vdd}
C {lab_pin.sym} 1080 -100 0 1 {name=l138 sig_type=std_logic lab=vdd}
N 1080 -10 1080 20 {lab=pe}
C {lab_pin.sym} 1080 20 0 1 {name=l139 sig_type=std_logic lab=pe}
N 1080 -40 1150 -40 {lab=vdd}
C {lab_pin.sym} 1150 -40 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {enables the pull-up} 1000 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 120 0 0 {name=MPUA
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1040 120 1020 120 {lab=vcn}
C {lab_pin.sym} 1020 120 0 0 {name=l141 sig_type=std_logic lab=vcn}
N 1080 120 1150 120 {lab=vdd}
C {lab_pin.sym} 1150 120 0 1 {name=l142 sig_type=std_logic lab=vdd}
N 1080 90 1080 60 {lab=pe}
C {lab_pin.sym} 1080 60 0 1 {name=l143 sig_type=std_logic lab=pe}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 240 0 0 {name=MPUB
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1040 240 1020 240 {lab=vcn}
C {lab_pin.sym} 1020 240 0 0 {name=l144 sig_type=std_logic lab=vcn}
N 1080 240 1150 240 {lab=vdd}
C {lab_pin.sym} 1150 240 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 1080 150 1080 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 360 0 0 {name=MPUC
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1040 360 1020 360 {lab=vcn}
C {lab_pin.sym} 1020 360 0 0 {name=l146 sig_type=std_logic lab=vcn}
N 1080 360 1150 360 {lab=vdd}
C {lab_pin.sym} 1150 360 0 1 {name=l147 sig_type=std_logic lab=vdd}
N 1080 270 1080 330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 480 0 0 {name=MPUD
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1040 480 1020 480 {lab=vcn}
C {lab_pin.sym} 1020 480 0 0 {name=l148 sig_type=std_logic lab=vcn}
N 1080 480 1150 480 {lab=vdd}
C {lab_pin.sym} 1150 480 0 1 {name=l149 sig_type=std_logic lab=vdd}
N 1080 390 1080 450 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 600 0 0 {name=MPUE
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1040 600 1020 600 {lab=vcn}
C {lab_pin.sym} 1020 600 0 0 {name=l150 sig_type=std_logic lab=vcn}
N 1080 600 1150 600 {lab=vdd}
C {lab_pin.sym} 1150 600 0 1 {name=l151 sig_type=std_logic lab=vdd}
N 1080 510 1080 570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 720 0 0 {name=MPUF
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1040 720 1020 720 {lab=vcn}
C {lab_pin.sym} 1020 720 0 0 {name=l152 sig_type=std_logic lab=vcn}
N 1080 720 1150 720 {lab=vdd}
C {lab_pin.sym} 1150 720 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 1080 630 1080 690 {}
N 1080 750 1080 780 {lab=x}
C {lab_pin.sym} 1080 780 0 1 {name=l154 sig_type=std_logic lab=x}
T {weak pull-up, 6 x 10u, fades as vcn rises} 1000 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -40 0 0 {name=MSD
l=5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1360 -40 1340 -40 {lab=vgn}
C {lab_pin.sym} 1340 -40 0 0 {name=l155 sig_type=std_logic lab=vgn}
N 1400 -70 1400 -100 {lab=x}
C {lab_pin.sym} 1400 -100 0 1 {name=l156 sig_type=std_logic lab=x}
N 1400 -10 1400 20 {lab=vss}
C {lab_pin.sym} 1400 20 0 1 {name=l157 sig_type=std_logic lab=vss}
N 1400 -40 1470 -40 {lab=vss}
C {lab_pin.sym} 1470 -40 0 1 {name=l158 sig_type=std_logic lab=vss}
T {senses vgn, outruns MPU} 1320 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=MS1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 -40 1660 -40 {lab=x}
C {lab_pin.sym} 1660 -40 0 0 {name=l159 sig_type=std_logic lab=x}
N 1720 -70 1720 -100 {lab=vgp}
C {lab_pin.sym} 1720 -100 0 1 {name=l160 sig_type=std_logic lab=vgp}
N 1720 -10 1720 20 {lab=sx}
C {lab_pin.sym} 1720 20 0 1 {name=l161 sig_type=std_logic lab=sx}
N 1720 -40 1790 -40 {lab=vss}
C {lab_pin.sym} 1790 -40 0 1 {name=l162 sig_type=std_logic lab=vss}
T {kick, min L leaks least} 1640 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=MS2
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1680 120 1660 120 {lab=x}
C {lab_pin.sym} 1660 120 0 0 {name=l163 sig_type=std_logic lab=x}
N 1720 90 1720 60 {lab=sx}
C {lab_pin.sym} 1720 60 0 1 {name=l164 sig_type=std_logic lab=sx}
N 1720 150 1720 180 {lab=vss}
C {lab_pin.sym} 1720 180 0 1 {name=l165 sig_type=std_logic lab=vss}
N 1720 120 1790 120 {lab=vss}
C {lab_pin.sym} 1790 120 0 1 {name=l166 sig_type=std_logic lab=vss}
T {long tail limits the kick} 1640 195 0 0 0.2 0.2 {}
T {POWER-DOWN} 1960 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -40 0 0 {name=MPD
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2000 -40 1980 -40 {lab=on}
C {lab_pin.sym} 1980 -40 0 0 {name=l167 sig_type=std_logic lab=on}
N 2040 -70 2040 -100 {lab=vdd}
C {lab_pin.sym} 2040 -100 0 1 {name=l168 sig_type=std_logic lab=vdd}
N 2040 -10 2040 20 {lab=vgp}
C {lab_pin.sym} 2040 20 0 1 {name=l169 sig_type=std_logic lab=vgp}
N 2040 -40 2110 -40 {lab=vdd}
C {lab_pin.sym} 2110 -40 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {holds vgp at vdd when off} 1960 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -40 0 0 {name=MD1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 -40 2300 -40 {lab=on_n}
C {lab_pin.sym} 2300 -40 0 0 {name=l171 sig_type=std_logic lab=on_n}
N 2360 -70 2360 -100 {lab=vgn}
C {lab_pin.sym} 2360 -100 0 1 {name=l172 sig_type=std_logic lab=vgn}
N 2360 -10 2360 20 {lab=vss}
C {lab_pin.sym} 2360 20 0 1 {name=l173 sig_type=std_logic lab=vss}
N 2360 -40 2430 -40 {lab=vss}
C {lab_pin.sym} 2430 -40 0 1 {name=l174 sig_type=std_logic lab=vss}
T {min L, least leakage} 2280 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 120 0 0 {name=MD2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 120 2300 120 {lab=on_n}
C {lab_pin.sym} 2300 120 0 0 {name=l175 sig_type=std_logic lab=on_n}
N 2360 90 2360 60 {lab=vcn}
C {lab_pin.sym} 2360 60 0 1 {name=l176 sig_type=std_logic lab=vcn}
N 2360 150 2360 180 {lab=vss}
C {lab_pin.sym} 2360 180 0 1 {name=l177 sig_type=std_logic lab=vss}
N 2360 120 2430 120 {lab=vss}
C {lab_pin.sym} 2430 120 0 1 {name=l178 sig_type=std_logic lab=vss}
T {min L, least leakage} 2280 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 280 0 0 {name=MD3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 280 2300 280 {lab=on_n}
C {lab_pin.sym} 2300 280 0 0 {name=l179 sig_type=std_logic lab=on_n}
N 2360 250 2360 220 {lab=x}
C {lab_pin.sym} 2360 220 0 1 {name=l180 sig_type=std_logic lab=x}
N 2360 310 2360 340 {lab=vss}
C {lab_pin.sym} 2360 340 0 1 {name=l181 sig_type=std_logic lab=vss}
N 2360 280 2430 280 {lab=vss}
C {lab_pin.sym} 2430 280 0 1 {name=l182 sig_type=std_logic lab=vss}
T {keeps the kick off} 2280 355 0 0 0.2 0.2 {}
C {capa.sym} 1380 440 0 0 {name=C1
m=1
value=20f}
N 1380 410 1380 380 {lab=vgn}
C {lab_pin.sym} 1380 380 0 1 {name=l183 sig_type=std_logic lab=vgn}
N 1380 470 1380 500 {lab=vss}
C {lab_pin.sym} 1380 500 0 1 {name=l184 sig_type=std_logic lab=vss}
T {estimated wire load} 1320 515 0 0 0.2 0.2 {}
C {capa.sym} 1700 440 0 0 {name=C2
m=1
value=20f}
N 1700 410 1700 380 {lab=vcn}
C {lab_pin.sym} 1700 380 0 1 {name=l185 sig_type=std_logic lab=vcn}
N 1700 470 1700 500 {lab=vss}
C {lab_pin.sym} 1700 500 0 1 {name=l186 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 515 0 0 0.2 0.2 {}
C {capa.sym} 2020 440 0 0 {name=C3
m=1
value=10f}
N 2020 410 2020 380 {lab=vgp}
C {lab_pin.sym} 2020 380 0 1 {name=l187 sig_type=std_logic lab=vgp}
N 2020 470 2020 500 {lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l188 sig_type=std_logic lab=vss}
T {estimated wire load} 1960 515 0 0 0.2 0.2 {}
