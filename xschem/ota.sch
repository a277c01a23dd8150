v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: folded cascode, NMOS input pair, wide-swing cascode bias from ibias} 60 -680 0 0 0.5 0.5 {}
T {device sizes from the .param include (ota_*)} 60 -620 0 0 0.35 0.35 {}
T {bias} 380 -560 0 0 0.4 0.4 {}
T {folding sources and cascodes} 1460 -560 0 0 0.4 0.4 {}
T {input pair} 1640 -300 0 0 0.4 0.4 {}
N 60 -480 420 -480 {}
N 420 -480 700 -480 {}
N 700 -480 980 -480 {}
N 980 -480 1260 -480 {}
N 1260 -480 2220 -480 {}
N 420 -480 420 -450 {}
N 700 -480 700 -450 {}
N 980 -480 980 -450 {}
N 1260 -480 1260 -450 {}
N 2220 -480 2220 -450 {}
N 60 0 140 0 {}
N 140 0 420 0 {}
N 420 0 700 0 {}
N 700 0 980 0 {}
N 980 0 1260 0 {}
N 1260 0 1740 0 {}
N 1740 0 2220 0 {}
N 140 -50 140 0 {}
N 420 -50 420 0 {}
N 700 -50 700 0 {}
N 980 -50 980 0 {}
N 1260 -50 1260 0 {}
N 1740 -50 1740 0 {}
N 2220 -50 2220 0 {}
N 60 -140 100 -140 {}
N 100 -140 140 -140 {}
N 100 -140 100 -80 {}
N 140 -140 140 -110 {}
N 140 -80 160 -80 {}
N 360 -80 380 -80 {}
N 420 -80 440 -80 {}
N 420 -420 440 -420 {}
N 380 -420 380 -360 {}
N 380 -360 420 -360 {}
N 420 -390 420 -360 {}
N 420 -360 420 -240 {}
N 420 -240 420 -110 {}
N 640 -80 660 -80 {}
N 700 -80 720 -80 {}
N 700 -420 720 -420 {}
N 660 -420 660 -360 {}
N 660 -360 700 -360 {}
N 700 -390 700 -360 {}
N 700 -360 700 -240 {}
N 700 -240 700 -110 {}
N 980 -420 1000 -420 {}
N 920 -420 940 -420 {}
N 980 -390 980 -240 {}
N 980 -240 980 -140 {}
N 980 -140 980 -110 {}
N 940 -140 940 -80 {}
N 940 -140 980 -140 {}
N 980 -80 1000 -80 {}
N 1200 -420 1220 -420 {}
N 1260 -420 1280 -420 {}
N 1260 -390 1260 -370 {}
N 1260 -370 1260 -350 {}
N 1200 -320 1220 -320 {}
N 1260 -320 1280 -320 {}
N 1260 -290 1260 -260 {}
N 1260 -260 1260 -230 {}
N 1200 -200 1220 -200 {}
N 1260 -200 1280 -200 {}
N 1260 -170 1260 -140 {}
N 1260 -140 1260 -110 {}
N 1200 -80 1220 -80 {}
N 1260 -80 1280 -80 {}
N 1260 -370 1560 -370 {}
N 1560 -370 1560 -230 {}
N 1500 -200 1520 -200 {}
N 1560 -200 1580 -200 {}
N 1560 -170 1560 -140 {}
N 1560 -140 1740 -140 {}
N 1740 -140 1920 -140 {}
N 1920 -170 1920 -140 {}
N 1740 -140 1740 -110 {}
N 1680 -80 1700 -80 {}
N 1740 -80 1760 -80 {}
N 1900 -200 1920 -200 {}
N 1960 -200 1980 -200 {}
N 1920 -370 1920 -230 {}
N 1920 -370 2220 -370 {}
N 2260 -420 2280 -420 {}
N 2200 -420 2220 -420 {}
N 2220 -390 2220 -370 {}
N 2220 -370 2220 -350 {}
N 2260 -320 2280 -320 {}
N 2200 -320 2220 -320 {}
N 2220 -290 2220 -260 {}
N 2220 -260 2220 -230 {}
N 2220 -260 2340 -260 {}
N 2260 -200 2280 -200 {}
N 2200 -200 2220 -200 {}
N 2220 -170 2220 -140 {}
N 2220 -140 2220 -110 {}
N 2260 -80 2280 -80 {}
N 2200 -80 2220 -80 {}
C {devices/iopin.sym} 60 -480 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 60 -140 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 1500 -200 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 1980 -200 0 1 {name=p5 lab=inn}
C {devices/opin.sym} 2340 -260 0 0 {name=p6 lab=out}
C {devices/lab_pin.sym} 160 -80 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l9 lab=vbpc}
C {devices/lab_pin.sym} 1000 -420 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l12 lab=vbnc}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1280 -420 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1200 -320 0 0 {name=l16 lab=vbpc}
C {devices/lab_pin.sym} 1280 -320 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l18 lab=x1}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l19 lab=vbnc}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1260 -140 0 1 {name=l21 lab=y1}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l22 lab=x1}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} 1410 -370 0 0 {name=l24 lab=f1}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l25 lab=vss}
C {devices/lab_wire.sym} 1650 -140 0 0 {name=l26 lab=t}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1900 -200 0 0 {name=l29 lab=vss}
C {devices/lab_wire.sym} 2070 -370 0 0 {name=l30 lab=f2}
C {devices/lab_pin.sym} 2280 -420 0 1 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 2200 -420 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2280 -320 0 1 {name=l33 lab=vbpc}
C {devices/lab_pin.sym} 2200 -320 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2280 -200 0 1 {name=l35 lab=vbnc}
C {devices/lab_pin.sym} 2200 -200 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2220 -140 0 0 {name=l37 lab=y2}
C {devices/lab_pin.sym} 2280 -80 0 1 {name=l38 lab=x1}
C {devices/lab_pin.sym} 2200 -80 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 -80 0 0 {name=MNB0
L=\{ota_nref_l\}
W=\{ota_nref_w\}
nf=\{ota_nref_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MNB1
L=\{ota_nbias_l\}
W=\{ota_nbias_w\}
nf=\{ota_nbias_nf\}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MPB0
L=\{ota_pref_l\}
W=\{ota_pref_w\}
nf=\{ota_pref_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 680 -80 0 0 {name=MNB2
L=\{ota_nbias_l\}
W=\{ota_nbias_w\}
nf=\{ota_nbias_nf\}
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
C {sky130_fd_pr/pfet_01v8.sym} 680 -420 0 0 {name=MPB1
L=\{ota_pcasb_l\}
W=\{ota_pcasb_w\}
nf=\{ota_pcasb_nf\}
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
C {sky130_fd_pr/pfet_01v8.sym} 960 -420 0 0 {name=MPB2
L=\{ota_pbias_l\}
W=\{ota_pbias_w\}
nf=\{ota_pbias_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 960 -80 0 0 {name=MNB3
L=\{ota_ncasb_l\}
W=\{ota_ncasb_w\}
nf=\{ota_ncasb_nf\}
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -420 0 0 {name=MP1
L=\{ota_psrc_l\}
W=\{ota_psrc_w\}
nf=\{ota_psrc_nf\}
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -320 0 0 {name=MP3
L=\{ota_pcas_l\}
W=\{ota_pcas_w\}
nf=\{ota_pcas_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -200 0 0 {name=MN3
L=\{ota_ncas_l\}
W=\{ota_ncas_w\}
nf=\{ota_ncas_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -80 0 0 {name=MN5
L=\{ota_nmir_l\}
W=\{ota_nmir_w\}
nf=\{ota_nmir_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 1540 -200 0 0 {name=MN1
L=\{ota_in_l\}
W=\{ota_in_w\}
nf=\{ota_in_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 1720 -80 0 0 {name=MN0
L=\{ota_tail_l\}
W=\{ota_tail_w\}
nf=\{ota_tail_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 1940 -200 0 1 {name=MN2
L=\{ota_in_l\}
W=\{ota_in_w\}
nf=\{ota_in_nf\}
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
C {sky130_fd_pr/pfet_01v8.sym} 2240 -420 0 1 {name=MP2
L=\{ota_psrc_l\}
W=\{ota_psrc_w\}
nf=\{ota_psrc_nf\}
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
C {sky130_fd_pr/pfet_01v8.sym} 2240 -320 0 1 {name=MP4
L=\{ota_pcas_l\}
W=\{ota_pcas_w\}
nf=\{ota_pcas_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 -200 0 1 {name=MN4
L=\{ota_ncas_l\}
W=\{ota_ncas_w\}
nf=\{ota_ncas_nf\}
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 -80 0 1 {name=MN6
L=\{ota_nmir_l\}
W=\{ota_nmir_w\}
nf=\{ota_nmir_nf\}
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
