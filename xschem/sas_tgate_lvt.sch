v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 -560 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 40 -520 0 0 {name=p3 lab=on}
C {devices/ipin.sym} 40 -480 0 0 {name=p4 lab=on_b}
C {devices/iopin.sym} 40 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M1
L=0.15
W=2
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l2 lab=b}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l3 lab=on}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=vss}
T {low-threshold n switch, W 2 with the p side keeps one gate under 11 kOhm from 0.85 to 1.41 V at ss_cold} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M2
L=0.35
W=2
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l7 lab=on_b}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l8 lab=vdd}
T {low-threshold p switch, L 0.35 is its least length; it carries most of the current at vcm when cold} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M3
L=0.15
W=1
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l10 lab=a}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 lab=dummy_n}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 lab=vss}
T {half-size dummy on a, takes back half the n channel} 260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M4
L=0.15
W=1
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 220 130 0 1 {name=l14 lab=b}
C {devices/lab_pin.sym} 180 100 0 0 {name=l15 lab=dummy_n}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 lab=vss}
T {half-size dummy on b} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M5
L=0.35
W=1
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l17 lab=a}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l18 lab=a}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l19 lab=dummy_p}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdd}
T {half-size dummy on a, takes back half the p channel} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=M6
L=0.35
W=1
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 620 130 0 1 {name=l22 lab=b}
C {devices/lab_pin.sym} 580 100 0 0 {name=l23 lab=dummy_p}
C {devices/lab_pin.sym} 620 100 0 1 {name=l24 lab=vdd}
T {half-size dummy on b} 660 80 0 0 0.2 0.2 {}
T {The dummies are driven from the switch's own gates through an inverter each, so every dummy turns on only after its switch is off, whatever the skew between on and on_b.} 100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M7
L=0.15
W=0.84
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l26 lab=dummy_n}
C {devices/lab_pin.sym} 180 400 0 0 {name=l27 lab=on}
C {devices/lab_pin.sym} 220 400 0 1 {name=l28 lab=vdd}
T {dummy n drive, inverts on} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M8
L=0.15
W=0.42
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l29 lab=dummy_n}
C {devices/lab_pin.sym} 220 530 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l31 lab=on}
C {devices/lab_pin.sym} 220 500 0 1 {name=l32 lab=vss}
T {minimum size, the load is two dummy gates} 260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M9
L=0.15
W=0.84
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l34 lab=dummy_p}
C {devices/lab_pin.sym} 580 400 0 0 {name=l35 lab=on_b}
C {devices/lab_pin.sym} 620 400 0 1 {name=l36 lab=vdd}
T {dummy p drive, inverts on_b} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M10
L=0.15
W=0.42
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l37 lab=dummy_p}
C {devices/lab_pin.sym} 620 530 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 500 0 0 {name=l39 lab=on_b}
C {devices/lab_pin.sym} 620 500 0 1 {name=l40 lab=vss}
T {minimum size} 660 480 0 0 0.2 0.2 {}
