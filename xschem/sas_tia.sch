v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -820 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 40 -780 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} 40 -740 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} 40 -700 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 40 -660 0 0 {name=p7 lab=ibias_core}
T {Bias} 40 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M0
L=2
W=12
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 lab=vss}
T {10 uA reference diode, wide so M13 saturates under the cascode at 1.62 V} 260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=M13
L=2
W=6
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l5 lab=bias_cascode}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l8 lab=vss}
T {4.5 uA into the PMOS diode at tt} 260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=M14
L=2
W=4
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l10 lab=bias_p}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l11 lab=bias_p}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l12 lab=vdd}
T {PMOS diode, 4.5 uA at tt} 260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=M15
L=2
W=4
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 90 0 1 {name=l14 lab=ibias_core}
C {devices/lab_pin.sym} 180 60 0 0 {name=l15 lab=bias_p}
C {devices/lab_pin.sym} 220 60 0 1 {name=l16 lab=vdd}
T {4.5 uA to the core at tt} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 280 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 250 0 1 {name=l17 lab=bias_p}
C {devices/lab_pin.sym} 200 310 0 1 {name=l18 lab=vdd}
T {holds bias_p on vdd through a supply edge} 240 260 0 0 0.2 0.2 {}
T {Input stage, folded} 680 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=M5
L=2
W=9
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l22 lab=vss}
T {7.1 uA tail at tt} 780 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=M1
L=4
W=40
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l23 lab=fold_n}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l24 lab=tail}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l26 lab=vss}
T {160 um2 a side for offset} 780 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 0 {name=M2
L=4
W=40
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l27 lab=fold_p}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l28 lab=tail}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l29 lab=vcm}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l30 lab=vss}
T {160 um2 a side for offset} 780 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 60 0 0 {name=M3
L=2
W=5
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 740 90 0 1 {name=l32 lab=fold_n}
C {devices/lab_pin.sym} 700 60 0 0 {name=l33 lab=bias_p}
C {devices/lab_pin.sym} 740 60 0 1 {name=l34 lab=vdd}
T {5.4 uA fold source at tt} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 280 0 0 {name=M4
L=2
W=5
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 740 250 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 740 310 0 1 {name=l36 lab=fold_p}
C {devices/lab_pin.sym} 700 280 0 0 {name=l37 lab=bias_p}
C {devices/lab_pin.sym} 740 280 0 1 {name=l38 lab=vdd}
T {5.4 uA fold source at tt} 780 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -600 0 0 {name=M7
L=0.5
W=5
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l39 lab=fold_n}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l40 lab=mirror}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l42 lab=fold_n}
T {gate on vss, body on source: fold nodes stay put when vdd steps} 1300 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -380 0 0 {name=M8
L=0.5
W=5
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -410 0 1 {name=l43 lab=fold_p}
C {devices/lab_pin.sym} 1260 -350 0 1 {name=l44 lab=gate_n}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1260 -380 0 1 {name=l46 lab=fold_p}
T {gate on vss, body on source: fold nodes stay put when vdd steps} 1300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -160 0 0 {name=M16
L=0.5
W=4
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -190 0 1 {name=l47 lab=mirror}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l48 lab=mirror_source}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 1260 -160 0 1 {name=l50 lab=vss}
T {cascode gates on vcm, no bias branch} 1300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 60 0 0 {name=M17
L=0.5
W=4
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l51 lab=gate_n}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l52 lab=gate_source}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l53 lab=vcm}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l54 lab=vss}
T {cascode: 1st stage gain with the sensor current starving the driver} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=M9
L=2
W=2
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l55 lab=mirror_source}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l57 lab=mirror}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l58 lab=vss}
T {mirror diode, low-voltage cascode} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=M10
L=2
W=2
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l59 lab=gate_source}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l61 lab=mirror}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l62 lab=vss}
T {mirror output} 1300 480 0 0 0.2 0.2 {}
T {Output stage} 1720 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -600 0 0 {name=M11
L=0.5
W=10
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1780 -630 0 1 {name=l63 lab=out}
C {devices/lab_pin.sym} 1780 -570 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l65 lab=gate_n}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l66 lab=vss}
T {driver, its gate referred to vss} 1820 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -380 0 0 {name=M12
L=4
W=68
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1780 -410 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1780 -350 0 1 {name=l68 lab=out}
C {devices/lab_pin.sym} 1740 -380 0 0 {name=l69 lab=bias_p}
C {devices/lab_pin.sym} 1780 -380 0 1 {name=l70 lab=vdd}
T {31 uA source, 28 uA at 1.41 V, 1.62 V, ss_cold. L=4 keeps its current still when vdd steps} 1820 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -160 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -190 0 1 {name=l71 lab=out}
C {devices/lab_pin.sym} 1760 -130 0 1 {name=l72 lab=compensation}
T {Miller capacitor, 0.8 pF: the driver gate is referred to vss and carries no supply step} 1800 -180 0 0 0.2 0.2 {}
T {Feedback} 2240 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 -600 0 0 {name=R1
W=1
L=75.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2280 -630 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 2280 -570 0 1 {name=l74 lab=inn}
C {devices/lab_pin.sym} 2260 -600 0 0 {name=l75 lab=vss}
T {about 330 Ohm/um at W=1 with heads: 25 kOhm at tt} 2320 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -380 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -410 0 1 {name=l76 lab=out}
C {devices/lab_pin.sym} 2280 -350 0 1 {name=l77 lab=inn}
T {2.5 pF across R1 for a lifted electrode} 2320 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -820 0 0 {name=M18
L=0.5
W=8
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l78 lab=bias_p}
C {devices/lab_pin.sym} 220 -790 0 1 {name=l79 lab=bias_cascode}
C {devices/lab_pin.sym} 180 -820 0 0 {name=l80 lab=vcm}
C {devices/lab_pin.sym} 220 -820 0 1 {name=l81 lab=vss}
T {cascode on vcm: bias_p keeps its offset from vdd through a step; M13 keeps 50 mV above saturation at ss_cold} 260 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 60 0 0 {name=R2
W=1
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l82 lab=compensation}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l83 lab=gate_n}
C {devices/lab_pin.sym} 1740 60 0 0 {name=l84 lab=vss}
T {about 40 kOhm: zero near crossover for the bare electrode} 1800 40 0 0 0.2 0.2 {}
