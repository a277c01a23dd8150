* test input of haus predict, written for tests/test_refusals.py: an
* extracted OTA in signoff's form, two devices and four wiring capacitors;
* Cx puts wiring on x1, a net of the network that neither device touches
.subckt ota vdd vss ibias inp inn out
X0 out vbpc f2 vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2.19 l=0.5
X1 f2 inn t vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.38 l=6
Cw0 f2 out 1.5e-14
Cw1 ibias vss 2e-13
Cw2 inn inp 8e-15
Cw3 vdd vss 3e-13
Cx x1 vss 1e-15
.ends ota
