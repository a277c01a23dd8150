v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc_latch: latch, transparent while en is high, q and qb both driven} 40 -440 0 0 0.5 0.5 {}
N 40 -320 100 -320 {}
N 40 -280 100 -280 {}
N 40 -240 100 -240 {}
N 40 -200 100 -200 {}
N 40 0 120 0 {}
N 280 0 320 0 {}
N 320 0 400 0 {}
N 320 0 320 280 {}
N 320 280 520 280 {}
N 560 0 600 0 {}
N 600 0 680 0 {}
N 600 -160 600 0 {}
N 600 -160 1000 -160 {}
N 840 0 880 0 {}
N 880 0 1000 0 {}
N 880 0 880 280 {}
N 680 280 880 280 {}
N 180 -100 180 -80 {}
N 220 -100 220 -80 {}
N 180 80 180 100 {}
N 220 80 220 100 {}
N 480 -100 480 -80 {}
N 480 80 480 100 {}
N 760 -100 760 -80 {}
N 760 80 760 100 {}
N 620 180 620 200 {}
N 580 180 580 200 {}
N 620 360 620 380 {}
N 580 360 580 380 {}
C {devices/ipin.sym} 40 -320 0 0 {name=p1 lab=en}
C {devices/ipin.sym} 40 -280 0 0 {name=p2 lab=enb}
C {devices/iopin.sym} 40 -240 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -200 0 1 {name=p4 lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p5 lab=d}
C {devices/opin.sym} 1000 0 0 0 {name=p6 lab=q}
C {devices/opin.sym} 1000 -160 0 0 {name=p7 lab=qb}
C {devices/lab_wire.sym} 370 0 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l4 lab=enb}
C {devices/lab_pin.sym} 220 100 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 480 100 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 760 100 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 620 180 0 1 {name=l10 lab=enb}
C {devices/lab_pin.sym} 580 180 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 380 0 1 {name=l12 lab=en}
C {devices/lab_pin.sym} 580 380 0 0 {name=l13 lab=vss}
C {noc_tg.sym} 200 0 0 0 {name=x1}
C {noc_inv.sym} 480 0 0 0 {name=x2}
C {noc_inv.sym} 760 0 0 0 {name=x3}
C {noc_tg.sym} 600 280 0 1 {name=x4}
