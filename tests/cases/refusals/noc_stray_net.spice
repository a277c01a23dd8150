* test input of haus predict, written for tests/test_refusals.py: the
* clock generator in signoff's extracted form, cut down to the NORs and
* elements of both gap paths with wiring on each path node; Cx puts wiring
* on the net nowhere, which no device or pin of the cell touches
.subckt nonoverlap_clock vdd vss clk rst leak_en phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b phi1_leak phi1_leak_b phi2e_leak phi2e_leak_b reset reset_b
X0 n1 phi2e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 xd11_m n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X3 xd11_m n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X4 d11 xd11_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X5 d11 xd11_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X6 xd12_m d11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X7 xd12_m d11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X8 e1 xd12_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X9 e1 xd12_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X10 phi1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X11 n2 phi1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 n2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 xd21_m n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X14 xd21_m n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X15 d21 xd21_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X16 d21 xd21_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X17 xd22_m d21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X18 xd22_m d21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X19 e2 xd22_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X20 e2 xd22_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X21 phi2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cw0 n1 vss 2e-15
Cw1 xd11_m vss 1e-15
Cw2 d11 vss 1e-15
Cw3 xd12_m vss 1e-15
Cw4 e1 vdd 1.5e-15
Cw5 n2 vss 2e-15
Cw6 xd21_m vss 1e-15
Cw7 d21 vss 1e-15
Cw8 xd22_m vss 1e-15
Cw9 e2 vdd 1.5e-15
Cw10 phi1 phi2 5e-16
Cx phi1 nowhere 1e-15
.ends nonoverlap_clock
