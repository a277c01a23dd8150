v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ota_dc: open-loop transfer curve of the OTA} -420 -420 0 0 0.5 0.5 {}
T {inp at vcm, inn ramped from vcm + Vsweep by Esweep over 20 s of Vramp, out loaded by cload} -420 -370 0 0 0.3 0.3 {}
T {ibias is fed from the vdd source, so i(Vdd) counts it} -420 -340 0 0 0.3 0.3 {}
N 200 -40 140 -40 {lab=inn}
N 200 40 140 40 {lab=vcm}
N 300 -100 300 -140 {lab=vdd}
N 300 100 300 140 {lab=0}
N 260 100 260 140 {lab=ibias}
N 400 0 500 0 {lab=out}
C {ota.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 140 -40 0 0 {name=p1 lab=inn}
C {devices/lab_pin.sym} 140 40 0 0 {name=p2 lab=vcm}
C {devices/lab_pin.sym} 300 -140 0 0 {name=p3 lab=vdd}
C {devices/gnd.sym} 300 140 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 260 140 0 0 {name=p4 lab=ibias}
C {devices/lab_pin.sym} 500 0 0 1 {name=p5 lab=out}
C {devices/capa.sym} 500 30 0 0 {name=Cload
m=1
value=\{cload\}}
C {devices/gnd.sym} 500 60 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=p6 lab=vdd}
C {devices/gnd.sym} -400 30 0 0 {name=l3 lab=0}
C {devices/vsource.sym} -280 0 0 0 {name=Vcm value=\{vcm\} savecurrent=false}
C {devices/lab_pin.sym} -280 -30 0 0 {name=p7 lab=vcm}
C {devices/gnd.sym} -280 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -160 0 0 0 {name=Vsweep value=0 savecurrent=false}
C {devices/lab_pin.sym} -160 -30 0 0 {name=p8 lab=offset}
C {devices/lab_pin.sym} -160 30 0 0 {name=p9 lab=vcm}
C {devices/isource.sym} -40 0 0 0 {name=Ibias value=1u}
C {devices/lab_pin.sym} -40 -30 0 0 {name=p10 lab=vdd}
C {devices/lab_pin.sym} -40 30 0 0 {name=p11 lab=ibias}
C {devices/vcvs.sym} -160 -140 0 0 {name=Esweep value=1}
C {devices/lab_pin.sym} -160 -170 0 0 {name=p12 lab=inn}
C {devices/lab_pin.sym} -160 -110 0 0 {name=p13 lab=offset}
C {devices/lab_pin.sym} -200 -160 0 0 {name=p14 lab=ramp}
C {devices/gnd.sym} -200 -120 0 0 {name=l5 lab=0}
C {devices/vsource.sym} -280 -140 0 0 {name=Vramp value="0 pwl(0 0 20 1)" savecurrent=false}
C {devices/lab_pin.sym} -280 -170 0 0 {name=p15 lab=ramp}
C {devices/gnd.sym} -280 -110 0 0 {name=l6 lab=0}
C {devices/code_shown.sym} -420 -280 0 0 {name=files only_toplevel=false value="* files that the runner puts in the run folder
.include corner.spice
.include membrane.param
.include ota.spice
.include tb_ota_dc.control"}
