* test input of haus.benches.supply_merge, written for
* tests/test_supply_merge.py: an RC extraction of a small OTA, with
* its supply nets in pieces and one signal net in two
.subckt ota vdd vss ibias inp inn out
X0 out__t1 vbpc f2 vdd__t4 sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2.19 l=0.5
X1 f2 inn t vss__t8 sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.38 l=6
X2 t ibias vss__t9 vss__t8 sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.38 l=6
Rw0 out out__t1 12.5
Rw1 vdd vdd__t4 0.51
Rw2 vss vss__t8 0.42
Rw3 vss__t8 vss__t9 0.37
Cw0 f2 out__t1 1.5e-14
Cw1 ibias vss__t9 2e-13
Cw2 vdd__t4 vdd 3e-16
Cw3 vdd__t4 vss__t8 3e-13
.ends ota
