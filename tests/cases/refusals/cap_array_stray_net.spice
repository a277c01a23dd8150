* test input of haus predict, written for tests/test_refusals.py: an
* extracted array in signoff's form, one unit and four wiring capacitors;
* Cx puts wiring on the net nowhere, which no device or pin touches
.subckt cap_array vg vout a b l vcm vss
X0 vg vout sky130_fd_pr__cap_mim_m3_1 l=4.35 w=4.35
Cw0 b vss 4e-15
Cw1 l vg 1e-14
Cw2 a vout 9e-15
Cw3 vcm vss 9e-15
Cx vg nowhere 1e-15
.ends cap_array
