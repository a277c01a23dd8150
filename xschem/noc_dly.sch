v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc_dly: delay element, two long-channel inverters} 40 -220 0 0 0.5 0.5 {}
N 40 -120 200 -120 {}
N 200 -120 440 -120 {}
N 200 -120 200 -80 {}
N 440 -120 440 -80 {}
N 40 120 200 120 {}
N 200 120 440 120 {}
N 200 80 200 120 {}
N 440 80 440 120 {}
N 40 0 120 0 {}
N 280 0 360 0 {}
N 520 0 600 0 {}
C {devices/iopin.sym} 40 -120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 120 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p3 lab=a}
C {devices/opin.sym} 600 0 0 0 {name=p4 lab=y}
C {devices/lab_wire.sym} 330 0 0 0 {name=l1 lab=m}
C {noc_invl.sym} 200 0 0 0 {name=x1}
C {noc_invl.sym} 440 0 0 0 {name=x2}
