v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc_tg: transmission gate, closed while en is high} 40 -260 0 0 0.5 0.5 {}
T {drains on the a side in both devices} 40 -200 0 0 0.3 0.3 {}
N 40 -120 200 -120 {}
N 200 -120 440 -120 {}
N 200 -120 200 -90 {}
N 440 -120 440 -90 {}
N 200 -30 200 0 {}
N 200 0 440 0 {}
N 440 -30 440 0 {}
N 440 0 600 0 {}
N 40 -60 160 -60 {}
N 480 -60 600 -60 {}
N 200 -60 240 -60 {}
N 380 -60 440 -60 {}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=en}
C {devices/ipin.sym} 600 -60 0 1 {name=p2 lab=enb}
C {devices/iopin.sym} 40 -120 0 1 {name=p3 lab=a}
C {devices/iopin.sym} 600 0 0 0 {name=p4 lab=y}
C {devices/iopin.sym} 240 -60 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} 380 -60 0 1 {name=p6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 -60 0 0 {name=MN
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -60 2 0 {name=MP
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
model=pfet_01v8
spiceprefix=X
}
