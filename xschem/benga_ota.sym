v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -40 -100 -40 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
T {vdd} -36 -76 0 0 0.2 0.2 {}
L 4 -40 80 -40 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
T {vss} -36 64 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
T {inp} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
T {inn} -75 -46 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
T {outp} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
T {outn} 75 -46 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=senp dir=in}
T {senp} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=senn dir=in}
T {senn} -75 14 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in}
T {vcm} -75 -26 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
T {ibias} -75 34 0 0 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {}
T {@name} 0 88 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=on dir=in}
T {on} -75 54 0 0 0.2 0.2 {}
