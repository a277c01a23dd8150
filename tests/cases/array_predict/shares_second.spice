* shares_second: the larger share of each figure on the second line
.subckt cap_array vg vout a b l vcm vss
Xdummy_0 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc_0 vg vout sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc_1 vg vout sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc_2 vg vout sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc_3 vg vout sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xcl_0 l vcm sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc1_0 b a sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc_4 vg vout sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc_5 vg vout sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc_6 vg vout sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xc_7 vg vout sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
Xdummy_1 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.35 w=4.35
Cw0 a b 2e-17
Cw1 b vout 5e-16
Cw2 l vg 1e-15
Cw3 l vss 3e-15
.ends cap_array
