v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -80 -20 -50 -20 {}
L 4 -80 20 -50 20 {}
L 4 50 0 80 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -45 -6 0 0 0.2 0.2 {}
T {@name} -50 -65 0 0 0.25 0.25 {}
T {a} -75 -35 0 0 0.2 0.2 {}
T {b} -75 5 0 0 0.2 0.2 {}
T {y} 75 -15 0 1 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 55 0 0 0.2 0.2 {}
