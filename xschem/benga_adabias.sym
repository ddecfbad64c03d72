v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -40 -120 -40 -100 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
T {vdd} -36 -96 0 0 0.2 0.2 {}
L 4 -40 100 -40 120 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
T {vss} -36 84 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
T {inp} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
T {inn} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pb dir=in}
T {pb} -75 -26 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ga dir=out}
T {ga} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=gb dir=out}
T {gb} 75 -46 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=fa dir=in}
T {fa} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=fb dir=in}
T {fb} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=tp dir=out}
T {tp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=tn dir=out}
T {tn} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=sp dir=out}
T {sp} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=sn dir=out}
T {sn} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {}
T {@name} 0 108 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=on dir=in}
T {on} -75 -6 0 0 0.2 0.2 {}
