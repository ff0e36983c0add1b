v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -760 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -680 0 0 {name=p3 lab=strobe}
C {devices/ipin.sym} 480 -540 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 1120 -540 0 1 {name=p5 lab=inm}
C {devices/iopin.sym} 2700 -440 0 0 {name=p6 lab=cmp}
C {sky130_fd_pr/nfet_01v8.sym} 140 -640 0 0 {name=M1
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -720 0 0 {name=M2
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -680 0 0 {name=M3
L=0.35
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -540 0 0 {name=M4
L=1
W=16
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -540 0 1 {name=M5
L=1
W=16
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -440 0 1 {name=M6
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -440 0 0 {name=M7
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -240 0 1 {name=M8
L=0.3
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -240 0 0 {name=M9
L=0.3
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 0 {name=M10
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -120 0 1 {name=M11
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M12
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -240 0 1 {name=M13
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -680 0 0 {name=M14
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -560 0 1 {name=M15
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -240 0 0 {name=M16
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -120 0 1 {name=M17
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -680 0 1 {name=M18
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -560 0 0 {name=M19
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -240 0 1 {name=M20
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -120 0 0 {name=M21
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -500 0 0 {name=M22
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -380 0 0 {name=M23
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
T {StrongARM latch} 180 -880 0 0 0.4 0.4 {}
T {SR latch} 1560 -880 0 0 0.4 0.4 {}
T {Output buffer} 2440 -880 0 0 0.4 0.4 {}
N 0 -760 2600 -760 {lab=vdd}
N 0 0 2600 0 {lab=vss}
N 20 -680 80 -680 {lab=strobe}
N 80 -720 80 -680 {lab=strobe}
N 80 -680 80 -640 {lab=strobe}
N 80 -720 120 -720 {lab=strobe}
N 80 -640 120 -640 {lab=strobe}
N 160 -720 160 -750 {lab=vdd}
N 160 -750 160 -760 {lab=vdd}
N 160 -690 160 -680 {lab=strobe_b}
N 160 -680 160 -670 {lab=strobe_b}
N 160 -640 160 -610 {lab=vss}
N 160 -610 160 0 {lab=vss}
N 160 -680 760 -680 {lab=strobe_b}
C {devices/lab_pin.sym} 440 -680 0 1 {name=l1 lab=strobe_b}
T {strobe inverter} 10 -615 0 0 0.18 0.18 {}
N 800 -680 800 -710 {lab=vdd}
N 800 -710 800 -760 {lab=vdd}
N 800 -650 800 -610 {lab=tail}
N 600 -610 1000 -610 {lab=tail}
N 600 -610 600 -570 {lab=tail}
N 1000 -610 1000 -570 {lab=tail}
C {devices/lab_pin.sym} 900 -610 0 1 {name=l2 lab=tail}
T {tail switch, on while
strobe is high, sized for
the larger input pair} 890 -725 0 0 0.18 0.18 {}
N 480 -540 560 -540 {lab=inp}
N 600 -540 1000 -540 {lab=vdd}
C {devices/lab_pin.sym} 800 -540 0 1 {name=l3 lab=vdd}
T {low-threshold PMOS input,
since the inputs sit near 0.7 V
and vdd can be 1.62 V. 16 um2
keeps its offset near 4 mV,
which the preamplifier's gain
of 20 divides to 0.2 mV} 270 -645 0 0 0.18 0.18 {}
N 1040 -540 1120 -540 {lab=inm}
T {input, matched to M4} 1140 -585 0 0 0.18 0.18 {}
N 600 -510 600 -490 {lab=node_a}
N 600 -490 600 -470 {lab=node_a}
N 320 -490 600 -490 {lab=node_a}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l4 lab=node_a}
N 1000 -510 1000 -490 {lab=node_b}
N 1000 -490 1000 -470 {lab=node_b}
N 1000 -490 1280 -490 {lab=node_b}
C {devices/lab_pin.sym} 1180 -490 0 1 {name=l5 lab=node_b}
N 510 -440 600 -440 {lab=vdd}
C {devices/lab_pin.sym} 510 -440 0 0 {name=l6 lab=vdd}
N 1000 -440 1090 -440 {lab=vdd}
C {devices/lab_pin.sym} 1090 -440 0 1 {name=l7 lab=vdd}
T {cross-coupled PMOS, 2 um2
for its share of the offset} 680 -505 0 0 0.18 0.18 {}
N 600 -410 600 -340 {lab=out_a}
N 600 -340 600 -320 {lab=out_a}
N 600 -320 600 -270 {lab=out_a}
N 480 -340 600 -340 {lab=out_a}
N 600 -320 960 -320 {lab=out_a}
C {devices/lab_pin.sym} 530 -340 0 1 {name=l8 lab=out_a}
N 1000 -410 1000 -360 {lab=out_b}
N 1000 -360 1000 -340 {lab=out_b}
N 1000 -340 1000 -270 {lab=out_b}
N 1000 -340 1120 -340 {lab=out_b}
N 640 -360 1000 -360 {lab=out_b}
C {devices/lab_pin.sym} 1050 -340 0 1 {name=l9 lab=out_b}
N 640 -440 640 -360 {lab=out_b}
N 640 -360 640 -240 {lab=out_b}
N 960 -440 960 -320 {lab=out_a}
N 960 -320 960 -240 {lab=out_a}
N 600 -240 600 -210 {lab=vss}
N 600 -210 600 0 {lab=vss}
N 1000 -240 1000 -210 {lab=vss}
N 1000 -210 1000 0 {lab=vss}
T {cross-coupled NMOS, 0.6 um2
for its share of the offset} 680 -200 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l10 lab=strobe_b}
N 480 -150 480 -340 {lab=out_a}
N 480 -120 480 -90 {lab=vss}
N 480 -90 480 0 {lab=vss}
T {reset to vss} 500 -80 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l11 lab=strobe_b}
N 1120 -150 1120 -340 {lab=out_b}
N 1120 -120 1120 -90 {lab=vss}
N 1120 -90 1120 0 {lab=vss}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l12 lab=strobe_b}
N 320 -270 320 -490 {lab=node_a}
N 320 -240 320 -210 {lab=vss}
N 320 -210 320 0 {lab=vss}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l13 lab=strobe_b}
N 1280 -270 1280 -490 {lab=node_b}
N 1280 -240 1280 -210 {lab=vss}
N 1280 -210 1280 0 {lab=vss}
N 1560 -680 1560 -240 {lab=out_a}
N 1560 -680 1660 -680 {lab=out_a}
N 1560 -240 1660 -240 {lab=out_a}
C {devices/lab_pin.sym} 1560 -460 0 0 {name=l14 lab=out_a}
N 1700 -680 1700 -710 {lab=vdd}
N 1700 -710 1700 -760 {lab=vdd}
N 1700 -650 1700 -590 {lab=nor_a}
C {devices/lab_pin.sym} 1700 -620 0 1 {name=l15 lab=nor_a}
T {SR latch, NOR pair} 1790 -700 0 0 0.18 0.18 {}
N 1740 -560 1900 -560 {lab=hold_b}
N 1610 -560 1700 -560 {lab=vdd}
C {devices/lab_pin.sym} 1610 -560 0 0 {name=l16 lab=vdd}
N 1700 -530 1700 -440 {lab=hold}
N 1700 -440 1700 -330 {lab=hold}
N 1700 -330 1700 -270 {lab=hold}
N 1700 -330 1820 -330 {lab=hold}
N 1700 -440 2000 -440 {lab=hold}
C {devices/lab_pin.sym} 1760 -440 0 1 {name=l17 lab=hold}
N 1700 -240 1700 -210 {lab=vss}
N 1700 -210 1700 0 {lab=vss}
N 1860 -120 1900 -120 {lab=hold_b}
N 1820 -150 1820 -330 {lab=hold}
N 1820 -120 1820 -90 {lab=vss}
N 1820 -90 1820 0 {lab=vss}
N 1900 -560 1900 -120 {lab=hold_b}
N 2000 -560 2000 -120 {lab=hold}
N 2340 -680 2340 -240 {lab=out_b}
N 2240 -680 2340 -680 {lab=out_b}
N 2240 -240 2340 -240 {lab=out_b}
C {devices/lab_pin.sym} 2340 -460 0 1 {name=l18 lab=out_b}
N 2200 -680 2200 -710 {lab=vdd}
N 2200 -710 2200 -760 {lab=vdd}
N 2200 -650 2200 -590 {lab=nor_b}
C {devices/lab_pin.sym} 2200 -620 0 0 {name=l19 lab=nor_b}
N 2000 -560 2160 -560 {lab=hold}
N 2200 -560 2290 -560 {lab=vdd}
C {devices/lab_pin.sym} 2290 -560 0 1 {name=l20 lab=vdd}
N 2200 -530 2200 -400 {lab=hold_b}
N 2200 -400 2200 -330 {lab=hold_b}
N 2200 -330 2200 -270 {lab=hold_b}
N 2080 -330 2200 -330 {lab=hold_b}
N 1900 -400 2200 -400 {lab=hold_b}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l21 lab=hold_b}
N 2200 -240 2200 -210 {lab=vss}
N 2200 -210 2200 0 {lab=vss}
N 2000 -120 2040 -120 {lab=hold}
N 2080 -150 2080 -330 {lab=hold_b}
N 2080 -120 2080 -90 {lab=vss}
N 2080 -90 2080 0 {lab=vss}
N 2600 -500 2600 -530 {lab=vdd}
N 2600 -530 2600 -760 {lab=vdd}
N 2600 -470 2600 -440 {lab=cmp}
N 2600 -440 2600 -410 {lab=cmp}
N 2600 -440 2700 -440 {lab=cmp}
N 2600 -380 2600 -350 {lab=vss}
N 2600 -350 2600 0 {lab=vss}
N 2520 -500 2560 -500 {lab=hold_b}
N 2520 -380 2560 -380 {lab=hold_b}
N 2520 -500 2520 -440 {lab=hold_b}
N 2520 -440 2520 -380 {lab=hold_b}
N 2480 -440 2520 -440 {lab=hold_b}
C {devices/lab_pin.sym} 2480 -440 0 0 {name=l22 lab=hold_b}
T {output buffer for one
standard-cell input} 2690 -525 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -500 0 0 {name=M24
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -380 0 0 {name=M25
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 2900 -500 2900 -530 {lab=vdd}
C {devices/lab_pin.sym} 2900 -530 0 1 {name=l30 lab=vdd}
N 2900 -470 2900 -410 {lab=hold_spare}
C {devices/lab_pin.sym} 2900 -440 0 1 {name=l31 lab=hold_spare}
N 2900 -380 2900 -350 {lab=vss}
C {devices/lab_pin.sym} 2900 -350 0 1 {name=l32 lab=vss}
N 2860 -500 2860 -380 {lab=hold}
C {devices/lab_pin.sym} 2860 -440 0 0 {name=l33 lab=hold}
T {spare inverter, loads hold
as M22/M23 load hold_b} 2920 -525 0 0 0.18 0.18 {}
