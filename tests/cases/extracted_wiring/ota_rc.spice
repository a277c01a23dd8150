* test input of haus.predictions.extracted_wiring, written for
* tests/test_extracted_wiring.py: the OTA of ota.spice as an RC
* extraction, its nets split into pieces joined by resistors
.subckt ota vdd vss ibias inp inn out
X0 out__t1 vbpc__t2 f2__t3 vdd__t4 sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2.19 l=0.5
X1 f2__t5 inn__t6 t__t7 vss__t8 sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.38 l=6
Rw0 out out__t1 12.5
Rw1 f2__t3 f2__t5 40.1
Rw2 inn inn__t6 7.98
Rw3 vdd vdd__t4 0.51
Rw4 vss vss__t8 0.42
Cw0 f2__t3 out__t1 1.5e-14
Cw1 ibias vss__t8 2e-13
Cw2 inn__t6 inp 8e-15
Cw3 vdd__t4 vss 3e-13
Cw4 f2__t3 f2__t5 1e-15
.ends ota
