v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc_invl: long-channel inverter with its MOS load, half of a delay element} 40 -300 0 0 0.5 0.5 {}
T {load} 440 -260 0 0 0.4 0.4 {}
N 40 -200 200 -200 {}
N 200 -200 500 -200 {}
N 500 -200 540 -200 {}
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
N 200 80 500 80 {}
N 500 80 540 80 {}
N 200 -120 240 -120 {}
N 200 0 240 0 {}
N 440 -120 460 -120 {}
N 500 -200 500 -150 {}
N 540 -200 540 -120 {}
N 500 -120 540 -120 {}
N 540 -120 540 -90 {}
N 500 -90 540 -90 {}
N 440 0 460 0 {}
N 500 30 500 80 {}
N 540 0 540 80 {}
N 500 0 540 0 {}
N 540 -30 540 0 {}
N 500 -30 540 -30 {}
C {devices/iopin.sym} 40 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -60 0 0 {name=p3 lab=a}
C {devices/opin.sym} 320 -60 0 0 {name=p4 lab=y}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 180 -120 0 0 {name=MP
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 180 0 0 0 {name=MN
L=1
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
C {sky130_fd_pr/pfet_01v8.sym} 480 -120 0 0 {name=MCP
L=1
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MCN
L=1
W=1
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
