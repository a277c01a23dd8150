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
L 4 -80 0 -50 0 {}
L 4 50 0 80 0 {}
L 4 -20 -80 -20 -40 {}
L 4 20 -80 20 -40 {}
L 4 -20 40 -20 80 {}
L 4 20 40 20 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=en dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=enb dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {@symname} -45 -6 0 0 0.2 0.2 {}
T {@name} 55 -65 0 0 0.25 0.25 {}
T {a} -75 -15 0 0 0.2 0.2 {}
T {y} 75 -15 0 1 0.2 0.2 {}
T {en} -25 -75 0 1 0.2 0.2 {}
T {vdd} 25 -75 0 0 0.2 0.2 {}
T {enb} -25 55 0 1 0.2 0.2 {}
T {vss} 25 55 0 0 0.2 0.2 {}
