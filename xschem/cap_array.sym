v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** cap_array: the subcircuit is included from the array's own netlist"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -120 -60 -80 -60 {}
L 4 -120 0 -80 0 {}
L 4 -120 60 -80 60 {}
L 4 80 -60 120 -60 {}
L 4 80 0 120 0 {}
L 4 80 60 120 60 {}
L 4 0 100 0 140 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vg dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=vout dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=a dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=b dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=l dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=vcm dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} 85 -125 0 0 0.25 0.25 {}
T {C} -20 -40 0 0 0.25 0.25 {}
T {C1} -20 10 0 0 0.25 0.25 {}
T {CL} -20 60 0 0 0.25 0.25 {}
T {vg} -75 -67 0 0 0.2 0.2 {}
T {a} -75 -7 0 0 0.2 0.2 {}
T {b} -75 53 0 0 0.2 0.2 {}
T {vout} 75 -67 0 1 0.2 0.2 {}
T {l} 75 -7 0 1 0.2 0.2 {}
T {vcm} 75 53 0 1 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
