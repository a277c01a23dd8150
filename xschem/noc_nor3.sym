v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 50 -60 50 60 {}
L 4 50 60 -50 60 {}
L 4 -50 60 -50 -60 {}
L 4 -80 -40 -50 -40 {}
L 4 -80 0 -50 0 {}
L 4 -80 40 -50 40 {}
L 4 50 0 80 0 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=c dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -45 -26 0 0 0.2 0.2 {}
T {@name} -50 -85 0 0 0.25 0.25 {}
T {a} -75 -55 0 0 0.2 0.2 {}
T {b} -75 -15 0 0 0.2 0.2 {}
T {c} -75 25 0 0 0.2 0.2 {}
T {y} 75 -15 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 75 0 0 0.2 0.2 {}
