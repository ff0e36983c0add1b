v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -680 0 0 0.4 0.4 {}
T {Input stage, folded} 780 -680 0 0 0.4 0.4 {}
T {Output stage} 2040 -680 0 0 0.4 0.4 {}
T {Feedback} 2600 -680 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -560 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -100 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 20 -180 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} 2960 -20 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} 2960 -160 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 620 -420 0 0 {name=p7 lab=ibias_core}
N 0 -560 2360 -560 {lab=vdd}
N 0 20 2360 20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 1 {name=M0
L=2
W=12
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 80 -40 80 -10 {lab=vss}
N 80 -10 80 20 {lab=vss}
N 20 -100 80 -100 {lab=ibias}
N 80 -100 80 -70 {lab=ibias}
N 80 -100 140 -100 {lab=ibias}
N 140 -100 140 -40 {lab=ibias}
N 120 -40 360 -40 {lab=ibias}
T {10 uA reference diode, wide so
M13 saturates under the cascode
at 1.62 V} 150 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -40 0 0 {name=M13
L=2
W=6
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 400 -40 400 -10 {lab=vss}
N 400 -10 400 20 {lab=vss}
N 400 -150 400 -70 {lab=bias_cascode}
C {devices/lab_pin.sym} 400 -110 0 1 {name=l1 lab=bias_cascode}
T {4.5 uA into the PMOS
diode at tt} 490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -500 0 1 {name=M14
L=2
W=4
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 400 -500 400 -530 {lab=vdd}
N 400 -530 400 -560 {lab=vdd}
N 400 -470 400 -420 {lab=bias_p}
N 400 -420 400 -380 {lab=bias_p}
N 400 -380 400 -210 {lab=bias_p}
N 400 -420 480 -420 {lab=bias_p}
N 480 -420 480 -500 {lab=bias_p}
N 440 -500 520 -500 {lab=bias_p}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l2 lab=bias_p}
T {PMOS diode,
4.5 uA at tt} 410 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -500 0 0 {name=M15
L=2
W=4
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 560 -500 560 -530 {lab=vdd}
N 560 -530 560 -560 {lab=vdd}
N 560 -470 560 -420 {lab=ibias_core}
N 560 -420 620 -420 {lab=ibias_core}
T {4.5 uA to the
core at tt} 650 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -440 2 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 240 -470 240 -560 {lab=vdd}
N 240 -410 240 -380 {lab=bias_p}
N 240 -380 400 -380 {lab=bias_p}
T {holds bias_p on vdd
through a supply edge} 30 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -100 0 0 {name=M5
L=2
W=9
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1360 -100 0 0 {name=l3 lab=ibias}
N 1400 -100 1400 -70 {lab=vss}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l4 lab=vss}
N 1400 -200 1400 -130 {lab=tail}
N 1280 -230 1280 -200 {lab=tail}
N 1280 -200 1520 -200 {lab=tail}
N 1520 -200 1520 -230 {lab=tail}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l5 lab=tail}
T {7.1 uA tail at tt} 1480 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -260 0 0 {name=M1
L=4
W=40
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1240 -260 0 0 {name=l6 lab=inn}
N 1280 -260 1520 -260 {lab=vss}
C {devices/lab_pin.sym} 1400 -260 0 1 {name=l7 lab=vss}
N 1280 -290 1280 -420 {lab=fold_n}
N 1000 -420 1280 -420 {lab=fold_n}
T {160 um2 a side
for offset} 1170 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -260 0 1 {name=M2
L=4
W=40
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1560 -260 0 1 {name=l8 lab=vcm}
N 1520 -290 1520 -420 {lab=fold_p}
N 1520 -420 1720 -420 {lab=fold_p}
T {160 um2 a side
for offset} 1540 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -500 0 0 {name=M3
L=2
W=5
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l10 lab=bias_p}
N 1000 -500 1000 -530 {lab=vdd}
N 1000 -530 1000 -560 {lab=vdd}
N 1000 -470 1000 -420 {lab=fold_n}
N 1000 -420 1000 -370 {lab=fold_n}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l11 lab=fold_n}
T {5.4 uA fold
source at tt} 800 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -500 0 1 {name=M4
L=2
W=5
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 1760 -500 2320 -500 {lab=bias_p}
C {devices/lab_pin.sym} 1760 -500 0 1 {name=l12 lab=bias_p}
N 1720 -500 1720 -530 {lab=vdd}
N 1720 -530 1720 -560 {lab=vdd}
N 1720 -470 1720 -420 {lab=fold_p}
N 1720 -420 1720 -370 {lab=fold_p}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l13 lab=fold_p}
T {5.4 uA fold source at tt} 1780 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -340 0 0 {name=M7
L=0.5
W=5
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 -340 0 0 {name=l14 lab=vss}
N 1000 -340 1000 -370 {lab=fold_n}
N 1000 -310 1000 -260 {lab=mirror}
N 1000 -260 1000 -210 {lab=mirror}
N 1000 -260 1140 -260 {lab=mirror}
N 1140 -260 1140 -40 {lab=mirror}
C {devices/lab_pin.sym} 1140 -120 0 1 {name=l15 lab=mirror}
T {gate on vss, body on
source: fold nodes stay
put when vdd steps} 770 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -340 0 1 {name=M8
L=0.5
W=5
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -340 0 1 {name=l16 lab=vss}
N 1720 -340 1720 -370 {lab=fold_p}
N 1720 -310 1720 -260 {lab=gate_n}
N 1720 -260 1720 -210 {lab=gate_n}
N 1720 -260 2040 -260 {lab=gate_n}
C {devices/lab_pin.sym} 1920 -260 0 1 {name=l17 lab=gate_n}
T {gate on vss, body on
source: fold nodes stay
put when vdd steps} 1810 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=M16
L=0.5
W=4
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l18 lab=vcm}
N 1000 -180 1080 -180 {lab=vss}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l19 lab=vss}
N 1000 -150 1000 -70 {lab=mirror_source}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=l20 lab=mirror_source}
T {cascode gates on vcm,
no bias branch} 790 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -180 0 1 {name=M17
L=0.5
W=4
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -180 0 1 {name=l21 lab=vcm}
N 1640 -180 1720 -180 {lab=vss}
C {devices/lab_pin.sym} 1640 -180 0 0 {name=l22 lab=vss}
N 1720 -150 1720 -70 {lab=gate_source}
C {devices/lab_pin.sym} 1720 -110 0 1 {name=l23 lab=gate_source}
T {cascode: 1st stage gain
with the sensor current
starving the driver} 1810 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -40 0 1 {name=M9
L=2
W=2
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 1000 -40 1000 -10 {lab=vss}
N 1000 -10 1000 20 {lab=vss}
N 1040 -40 1680 -40 {lab=mirror}
T {mirror diode,
low-voltage cascode} 810 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=M10
L=2
W=2
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 1720 -40 1720 -10 {lab=vss}
N 1720 -10 1720 20 {lab=vss}
T {mirror output} 1810 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -40 0 0 {name=M11
L=0.5
W=10
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 2040 -260 2040 -40 {lab=gate_n}
N 2040 -40 2320 -40 {lab=gate_n}
N 2360 -40 2360 -10 {lab=vss}
N 2360 -10 2360 20 {lab=vss}
T {driver, its gate
referred to vss} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -500 0 0 {name=M12
L=4
W=68
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
N 2360 -500 2360 -530 {lab=vdd}
N 2360 -530 2360 -560 {lab=vdd}
N 2360 -470 2360 -460 {lab=out}
N 2360 -460 2360 -160 {lab=out}
N 2360 -160 2360 -70 {lab=out}
T {31 uA source, 28 uA at
1.41 V, 1.62 V, ss_cold.
L=4 keeps its current
still when vdd steps} 2460 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -430 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2040 -460 2360 -460 {lab=out}
T {Miller capacitor, 0.8 pF:
the driver gate is referred
to vss and carries no
supply step} 2170 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 -80 0 0 {name=R1
W=1
L=75.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2620 -80 0 0 {name=l24 lab=vss}
N 2360 -160 2640 -160 {lab=out}
N 2640 -160 2640 -110 {lab=out}
N 2640 -160 2840 -160 {lab=out}
N 2840 -160 2960 -160 {lab=out}
N 2640 -50 2640 -20 {lab=inn}
N 2640 -20 2840 -20 {lab=inn}
N 2840 -20 2960 -20 {lab=inn}
T {about 330 Ohm/um at W=1
with heads: 25 kOhm at tt} 2600 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -80 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
N 2840 -160 2840 -110 {lab=out}
N 2840 -50 2840 -20 {lab=inn}
T {2.5 pF across R1
for a lifted electrode} 2980 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -180 0 0 {name=M18
L=0.5
W=8
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 20 -180 360 -180 {lab=vcm}
N 400 -180 480 -180 {lab=vss}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l25 lab=vss}
T {cascode on vcm: bias_p keeps
its offset from vdd through
a step; M13 keeps 50 mV
above saturation at ss_cold} 160 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 -310 0 0 {name=R2
W=1
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 -310 0 0 {name=l26 lab=vss}
N 2040 -280 2040 -260 {lab=gate_n}
N 2040 -400 2040 -340 {lab=compensation}
C {devices/lab_pin.sym} 2040 -370 0 1 {name=l27 lab=compensation}
T {about 40 kOhm: zero near
crossover for the bare
electrode} 2170 -330 0 0 0.2 0.2 {}
