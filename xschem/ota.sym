v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 60 0 {}
L 4 -60 80 60 0 {}
L 4 0 -100 0 -40 {}
L 4 0 40 0 100 {}
L 4 -40 66.667 -40 100 {}
L 4 -100 -40 -60 -40 {}
L 4 -100 40 -60 40 {}
L 4 60 0 100 0 {}
L 4 -52.5 -40 -42.5 -40 {}
L 4 -52.5 40 -42.5 40 {}
L 4 -47.5 35 -47.5 45 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=ibias dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {@symname} -35 -6 0 0 0.25 0.25 {}
T {@name} 25 -60 0 0 0.25 0.25 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 95 0 0 0.2 0.2 {vcenter=true}
T {ibias} -45 95 0 1 0.2 0.2 {vcenter=true}
T {inn} -95 -55 0 0 0.2 0.2 {}
T {inp} -95 25 0 0 0.2 0.2 {}
T {out} 95 -15 0 1 0.2 0.2 {}
