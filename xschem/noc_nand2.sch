v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc_nand2: two-input NAND of the leakage switch gating} 40 -320 0 0 0.5 0.5 {}
N 40 -220 200 -220 {}
N 200 -220 400 -220 {}
N 200 -220 200 -180 {}
N 400 -220 400 -180 {}
N 200 -120 200 -90 {}
N 200 -90 200 -60 {}
N 200 -90 400 -90 {}
N 400 -120 400 -90 {}
N 400 -90 520 -90 {}
N 200 0 200 30 {}
N 200 90 200 120 {}
N 40 120 200 120 {}
N 40 -150 160 -150 {}
N 340 -150 360 -150 {}
N 140 -30 160 -30 {}
N 40 60 160 60 {}
N 200 -150 240 -150 {}
N 400 -150 440 -150 {}
N 200 -30 240 -30 {}
N 200 60 240 60 {}
C {devices/iopin.sym} 40 -220 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 120 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -150 0 0 {name=p3 lab=a}
C {devices/ipin.sym} 40 60 0 0 {name=p4 lab=b}
C {devices/opin.sym} 520 -90 0 0 {name=p5 lab=y}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 440 -150 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 240 60 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 -150 0 0 {name=MP1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -150 0 0 {name=MP2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 -30 0 0 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=MN2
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
