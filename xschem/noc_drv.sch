v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc_drv: driver inverter of the phase and reset outputs} 40 -300 0 0 0.5 0.5 {}
N 40 -200 200 -200 {}
N 200 -200 200 -150 {}
N 200 -90 200 -60 {}
N 200 -60 200 -30 {}
N 200 -60 320 -60 {}
N 40 -60 120 -60 {}
N 120 -120 120 -60 {}
N 120 -60 120 0 {}
N 120 -120 160 -120 {}
N 120 0 160 0 {}
N 200 30 200 80 {}
N 40 80 200 80 {}
N 200 -120 240 -120 {}
N 200 0 240 0 {}
C {devices/iopin.sym} 40 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -60 0 0 {name=p3 lab=a}
C {devices/opin.sym} 320 -60 0 0 {name=p4 lab=y}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 -120 0 0 {name=MP
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=MN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
