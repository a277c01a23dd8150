v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc_nor3: three-input NOR of the phase 2 latch input} 40 -500 0 0 0.5 0.5 {}
N 40 -400 200 -400 {}
N 200 -400 200 -360 {}
N 200 -300 200 -270 {}
N 200 -210 200 -180 {}
N 200 -120 200 -90 {}
N 200 -90 200 -60 {}
N 200 -90 400 -90 {}
N 400 -90 400 -60 {}
N 400 -90 600 -90 {}
N 600 -90 600 -60 {}
N 600 -90 720 -90 {}
N 200 0 200 40 {}
N 400 0 400 40 {}
N 600 0 600 40 {}
N 40 40 200 40 {}
N 200 40 400 40 {}
N 400 40 600 40 {}
N 40 -330 160 -330 {}
N 40 -240 160 -240 {}
N 40 -150 160 -150 {}
N 140 -30 160 -30 {}
N 340 -30 360 -30 {}
N 540 -30 560 -30 {}
N 200 -330 240 -330 {}
N 200 -240 240 -240 {}
N 200 -150 240 -150 {}
N 200 -30 240 -30 {}
N 400 -30 440 -30 {}
N 600 -30 640 -30 {}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 40 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -330 0 0 {name=p3 lab=a}
C {devices/ipin.sym} 40 -240 0 0 {name=p4 lab=b}
C {devices/ipin.sym} 40 -150 0 0 {name=p5 lab=c}
C {devices/opin.sym} 720 -90 0 0 {name=p6 lab=y}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l3 lab=c}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 240 -240 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 -30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 -330 0 0 {name=MP1
L=0.15
W=1.26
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -240 0 0 {name=MP2
L=0.15
W=1.26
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -150 0 0 {name=MP3
L=0.15
W=1.26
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
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -30 0 0 {name=MN2
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -30 0 0 {name=MN3
L=0.15
W=0.42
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
