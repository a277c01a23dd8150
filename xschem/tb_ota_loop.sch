v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ota_loop: loop gain of the OTA in each phase, Middlebrook double injection at inn} -640 -520 0 0 0.5 0.5 {}
T {ideal switches are 0 V sources, the leak is on, Rdc sets the DC point} -640 -470 0 0 0.3 0.3 {}
T {the control script drives Vinj (voltage injection), then Iinj (current injection)} -640 -440 0 0 0.3 0.3 {}
C {devices/vsource.sym} -600 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 -230 0 0 {name=p1 lab=vdd}
C {devices/gnd.sym} -600 -170 0 0 {name=l1 lab=0}
C {devices/vsource.sym} -480 -200 0 0 {name=Vcm value=\{vcm\} savecurrent=false}
C {devices/lab_pin.sym} -480 -230 0 0 {name=p2 lab=vcm}
C {devices/gnd.sym} -480 -170 0 0 {name=l2 lab=0}
T {phase 1: a and b at vcm, l at out} -640 -180 0 0 0.4 0.4 {}
C {ota.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -100 0 0 {name=p3 lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} -40 100 0 0 {name=p4 lab=ibias1}
C {devices/lab_pin.sym} -100 40 0 0 {name=p5 lab=vcm}
C {devices/lab_pin.sym} -100 -40 0 0 {name=p6 lab=inn1}
C {devices/lab_pin.sym} 100 0 0 1 {name=p7 lab=out1}
C {devices/vsource.sym} -200 0 0 0 {name=Vprobe1 value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 -30 0 0 {name=p8 lab=inj1}
C {devices/lab_pin.sym} -200 30 0 0 {name=p9 lab=inn1}
C {devices/vsource.sym} -320 0 0 0 {name=Vinj1 value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} -320 -30 0 0 {name=p10 lab=inj1}
C {devices/lab_pin.sym} -320 30 0 0 {name=p11 lab=vg1}
C {devices/isource.sym} -440 0 0 0 {name=Iinj1 value="0 ac 0"}
C {devices/gnd.sym} -440 -30 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} -440 30 0 0 {name=p12 lab=inj1}
C {devices/isource.sym} -560 0 0 0 {name=Ibias1 value=1u}
C {devices/lab_pin.sym} -560 -30 0 0 {name=p13 lab=vdd}
C {devices/lab_pin.sym} -560 30 0 0 {name=p14 lab=ibias1}
C {devices/capa.sym} 200 30 0 0 {name=Cload1
m=1
value=\{cload\}}
C {devices/lab_pin.sym} 200 0 0 0 {name=p15 lab=out1}
C {devices/gnd.sym} 200 60 0 0 {name=l5 lab=0}
C {devices/res.sym} 320 0 0 0 {name=Rdc1
value=1T
m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p16 lab=out1}
C {devices/lab_pin.sym} 320 30 0 0 {name=p17 lab=vg1}
C {cap_array.sym} 600 0 0 0 {name=xarray1}
C {devices/lab_pin.sym} 480 -60 0 0 {name=p18 lab=vg1}
C {devices/lab_pin.sym} 720 -60 0 1 {name=p19 lab=out1}
C {devices/lab_pin.sym} 480 0 0 0 {name=p20 lab=a1}
C {devices/lab_pin.sym} 480 60 0 0 {name=p21 lab=b1}
C {devices/lab_pin.sym} 720 0 0 1 {name=p22 lab=l1}
C {devices/lab_pin.sym} 720 60 0 1 {name=p23 lab=vcm}
C {devices/gnd.sym} 600 140 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 880 0 0 0 {name=Vs2_1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 880 -30 0 0 {name=p24 lab=a1}
C {devices/lab_pin.sym} 880 30 0 0 {name=p25 lab=vcm}
T {S2} 895 -10 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1000 0 0 0 {name=Vs3_1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=p26 lab=b1}
C {devices/lab_pin.sym} 1000 30 0 0 {name=p27 lab=vcm}
T {S3} 1015 -10 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1120 0 0 0 {name=Vs5_1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=p28 lab=l1}
C {devices/lab_pin.sym} 1120 30 0 0 {name=p29 lab=out1}
T {S5} 1135 -10 0 0 0.2 0.2 {}
T {phase 2: a at vcm, b and l at vg} -640 380 0 0 0.4 0.4 {}
C {ota.sym} 0 560 0 0 {name=x2}
C {devices/lab_pin.sym} 0 460 0 0 {name=p30 lab=vdd}
C {devices/gnd.sym} 0 660 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} -40 660 0 0 {name=p31 lab=ibias2}
C {devices/lab_pin.sym} -100 600 0 0 {name=p32 lab=vcm}
C {devices/lab_pin.sym} -100 520 0 0 {name=p33 lab=inn2}
C {devices/lab_pin.sym} 100 560 0 1 {name=p34 lab=out2}
C {devices/vsource.sym} -200 560 0 0 {name=Vprobe2 value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 530 0 0 {name=p35 lab=inj2}
C {devices/lab_pin.sym} -200 590 0 0 {name=p36 lab=inn2}
C {devices/vsource.sym} -320 560 0 0 {name=Vinj2 value="0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} -320 530 0 0 {name=p37 lab=inj2}
C {devices/lab_pin.sym} -320 590 0 0 {name=p38 lab=vg2}
C {devices/isource.sym} -440 560 0 0 {name=Iinj2 value="0 ac 0"}
C {devices/gnd.sym} -440 530 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} -440 590 0 0 {name=p39 lab=inj2}
C {devices/isource.sym} -560 560 0 0 {name=Ibias2 value=1u}
C {devices/lab_pin.sym} -560 530 0 0 {name=p40 lab=vdd}
C {devices/lab_pin.sym} -560 590 0 0 {name=p41 lab=ibias2}
C {devices/capa.sym} 200 590 0 0 {name=Cload2
m=1
value=\{cload\}}
C {devices/lab_pin.sym} 200 560 0 0 {name=p42 lab=out2}
C {devices/gnd.sym} 200 620 0 0 {name=l9 lab=0}
C {devices/res.sym} 320 560 0 0 {name=Rdc2
value=1T
m=1}
C {devices/lab_pin.sym} 320 530 0 0 {name=p43 lab=out2}
C {devices/lab_pin.sym} 320 590 0 0 {name=p44 lab=vg2}
C {cap_array.sym} 600 560 0 0 {name=xarray2}
C {devices/lab_pin.sym} 480 500 0 0 {name=p45 lab=vg2}
C {devices/lab_pin.sym} 720 500 0 1 {name=p46 lab=out2}
C {devices/lab_pin.sym} 480 560 0 0 {name=p47 lab=a2}
C {devices/lab_pin.sym} 480 620 0 0 {name=p48 lab=b2}
C {devices/lab_pin.sym} 720 560 0 1 {name=p49 lab=l2}
C {devices/lab_pin.sym} 720 620 0 1 {name=p50 lab=vcm}
C {devices/gnd.sym} 600 700 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 880 560 0 0 {name=Vs1_2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 880 530 0 0 {name=p51 lab=a2}
C {devices/lab_pin.sym} 880 590 0 0 {name=p52 lab=vcm}
T {S1, vin at vcm} 895 550 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1000 560 0 0 {name=Vs4_2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1000 530 0 0 {name=p53 lab=b2}
C {devices/lab_pin.sym} 1000 590 0 0 {name=p54 lab=vg2}
T {S4} 1015 550 0 0 0.2 0.2 {}
C {devices/vsource.sym} 1120 560 0 0 {name=Vs6_2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1120 530 0 0 {name=p55 lab=l2}
C {devices/lab_pin.sym} 1120 590 0 0 {name=p56 lab=vg2}
T {S6} 1135 550 0 0 0.2 0.2 {}
C {devices/code_shown.sym} -640 -380 0 0 {name=files only_toplevel=false value="* files that the runner puts in the run folder
.include corner.spice
.include membrane.param
.include ota.spice
.include cap_array.spice
.include tb_ota_loop.control"}
