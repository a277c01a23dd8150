v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 120 -200 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -200 {}
L 4 0 -240 0 -200 {}
L 4 0 200 0 240 {}
L 4 -160 -40 -120 -40 {}
L 4 -160 0 -120 0 {}
L 4 -160 40 -120 40 {}
L 4 120 -170 160 -170 {}
L 4 120 -150 160 -150 {}
L 4 120 -130 160 -130 {}
L 4 120 -110 160 -110 {}
L 4 120 -90 160 -90 {}
L 4 120 -70 160 -70 {}
L 4 120 -50 160 -50 {}
L 4 120 -30 160 -30 {}
L 4 120 10 160 10 {}
L 4 120 30 160 30 {}
L 4 120 50 160 50 {}
L 4 120 70 160 70 {}
L 4 120 110 160 110 {}
L 4 120 130 160 130 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=clk dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=rst dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=leak_en dir=in}
B 5 157.5 -172.5 162.5 -167.5 {name=phi1 dir=out}
B 5 157.5 -152.5 162.5 -147.5 {name=phi1_b dir=out}
B 5 157.5 -132.5 162.5 -127.5 {name=phi1e dir=out}
B 5 157.5 -112.5 162.5 -107.5 {name=phi1e_b dir=out}
B 5 157.5 -92.5 162.5 -87.5 {name=phi2 dir=out}
B 5 157.5 -72.5 162.5 -67.5 {name=phi2_b dir=out}
B 5 157.5 -52.5 162.5 -47.5 {name=phi2e dir=out}
B 5 157.5 -32.5 162.5 -27.5 {name=phi2e_b dir=out}
B 5 157.5 7.5 162.5 12.5 {name=phi1_leak dir=out}
B 5 157.5 27.5 162.5 32.5 {name=phi1_leak_b dir=out}
B 5 157.5 47.5 162.5 52.5 {name=phi2e_leak dir=out}
B 5 157.5 67.5 162.5 72.5 {name=phi2e_leak_b dir=out}
B 5 157.5 107.5 162.5 112.5 {name=reset dir=out}
B 5 157.5 127.5 162.5 132.5 {name=reset_b dir=out}
T {@symname} -115 100 0 0 0.2 0.2 {}
T {@name} -120 -225 0 0 0.25 0.25 {}
T {vdd} 5 -235 0 0 0.2 0.2 {}
T {vss} 5 205 0 0 0.2 0.2 {}
T {clk} -115 -46 0 0 0.15 0.15 {}
T {rst} -115 -6 0 0 0.15 0.15 {}
T {leak_en} -115 34 0 0 0.15 0.15 {}
T {phi1} 115 -176 0 1 0.15 0.15 {}
T {phi1_b} 115 -156 0 1 0.15 0.15 {}
T {phi1e} 115 -136 0 1 0.15 0.15 {}
T {phi1e_b} 115 -116 0 1 0.15 0.15 {}
T {phi2} 115 -96 0 1 0.15 0.15 {}
T {phi2_b} 115 -76 0 1 0.15 0.15 {}
T {phi2e} 115 -56 0 1 0.15 0.15 {}
T {phi2e_b} 115 -36 0 1 0.15 0.15 {}
T {phi1_leak} 115 4 0 1 0.15 0.15 {}
T {phi1_leak_b} 115 24 0 1 0.15 0.15 {}
T {phi2e_leak} 115 44 0 1 0.15 0.15 {}
T {phi2e_leak_b} 115 64 0 1 0.15 0.15 {}
T {reset} 115 104 0 1 0.15 0.15 {}
T {reset_b} 115 124 0 1 0.15 0.15 {}
