v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 2 0 {name=p1 lab=a}
C {devices/iopin.sym} 1000 0 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 60 540 0 0 {name=p3 lab=on}
C {devices/ipin.sym} 540 540 0 0 {name=p4 lab=on_b}
C {devices/lab_pin.sym} 620 540 0 0 {name=l38 lab=dummy_n}
T {on_b drives nothing here: the p side
follows on through the dummy_n inverter} 440 560 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 420 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 660 2 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 180 3 0 {name=M1
L=0.15
W=2
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l3 lab=on}
C {devices/lab_pin.sym} 500 40 0 1 {name=l4 lab=vss}
T {low-threshold n switch, W 2, passes the bottom
of the range at ss_cold} 420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 1 0 {name=M2
L=0.18
W=2
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l7 lab=dummy_n}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l8 lab=vdd}
T {standard-threshold p switch. Off, its gate is only 0.05 to
0.2 V above a 1.41 V source on a 1.62 V supply, where a
low-threshold device leaked into stor at 70 C (7.5 to 22 nA, three gates).
L 0.18 leaks 11 pA there (L 0.15, 680 pA), and three gates
read 61 kOhm at worst at ss_cold (L 0.2, 83 kOhm).
Its gate is dummy_n, so that when off it sits on the
filtered switch supply and not on vdd} 560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 80 2 1 {name=M3
L=0.15
W=1
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 40 80 0 0 {name=l11 lab=dummy_n}
C {devices/lab_pin.sym} 210 80 0 1 {name=l12 lab=vss}
T {half-size dummy on a,
takes back half the n channel} 20 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 80 2 0 {name=M4
L=0.15
W=1
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 960 80 0 1 {name=l15 lab=dummy_n}
C {devices/lab_pin.sym} 790 80 0 0 {name=l16 lab=vss}
T {half-size dummy on b} 760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=M5
L=0.18
W=1
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l19 lab=dummy_p}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l20 lab=vdd}
T {half-size dummy on a, same type
as the switch, takes back half the p channel} 20 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 1 {name=M6
L=0.18
W=1
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l23 lab=dummy_p}
C {devices/lab_pin.sym} 760 -80 0 0 {name=l24 lab=vdd}
T {half-size dummy on b} 760 -180 0 0 0.2 0.2 {}
T {The dummies are driven from the switch's own gates through an inverter each, so every dummy
turns on only after its switch is off, whatever the skew between on and on_b.} 20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 480 0 0 {name=M7
L=0.15
W=0.84
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
T {dummy n drive, inverts on} 320 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=M8
L=0.15
W=0.42
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 540 0 1 {name=l29 lab=dummy_n}
T {minimum size, the load is the p switch,
two dummy gates and the next inverter} 320 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 480 0 0 {name=M9
L=0.15
W=0.84
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
T {dummy p drive, inverts the p switch's gate} 820 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=M10
L=0.15
W=0.42
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 540 0 1 {name=l37 lab=dummy_p}
T {minimum size} 820 585 0 0 0.2 0.2 {}
N 0 0 80 0 {lab=a}
N 80 0 120 0 {lab=a}
N 120 0 260 0 {lab=a}
N 260 0 290 0 {lab=a}
N 290 0 420 0 {lab=a}
N 420 0 420 -160 {lab=a}
N 420 -160 470 -160 {lab=a}
N 420 0 420 160 {lab=a}
N 420 160 470 160 {lab=a}
N 120 -50 120 0 {lab=a}
N 120 -110 120 -130 {lab=a}
N 120 -130 290 -130 {lab=a}
N 290 -130 290 0 {lab=a}
N 80 50 80 0 {lab=a}
N 80 110 80 130 {lab=a}
N 80 130 260 130 {lab=a}
N 260 130 260 0 {lab=a}
N 120 -80 240 -80 {lab=vdd}
N 80 80 210 80 {lab=vss}
N 530 -160 580 -160 {lab=b}
N 580 -160 580 0 {lab=b}
N 530 160 580 160 {lab=b}
N 580 160 580 0 {lab=b}
N 580 0 710 0 {lab=b}
N 710 0 740 0 {lab=b}
N 740 0 880 0 {lab=b}
N 880 0 920 0 {lab=b}
N 920 0 1000 0 {lab=b}
N 880 -50 880 0 {lab=b}
N 880 -110 880 -130 {lab=b}
N 880 -130 710 -130 {lab=b}
N 710 -130 710 0 {lab=b}
N 920 50 920 0 {lab=b}
N 920 110 920 130 {lab=b}
N 920 130 740 130 {lab=b}
N 740 130 740 0 {lab=b}
N 880 -80 760 -80 {lab=vdd}
N 920 80 790 80 {lab=vss}
N 500 -200 500 -230 {lab=dummy_n}
N 500 -160 500 -40 {lab=vdd}
N 500 200 500 230 {lab=on}
N 500 160 500 40 {lab=vss}
N 60 420 180 420 {lab=vdd}
N 180 420 300 420 {lab=vdd}
N 300 420 680 420 {lab=vdd}
N 680 420 800 420 {lab=vdd}
N 180 420 180 450 {lab=vdd}
N 180 480 300 480 {lab=vdd}
N 300 480 300 420 {lab=vdd}
N 680 420 680 450 {lab=vdd}
N 680 480 800 480 {lab=vdd}
N 800 480 800 420 {lab=vdd}
N 60 660 180 660 {lab=vss}
N 180 660 300 660 {lab=vss}
N 300 660 680 660 {lab=vss}
N 680 660 800 660 {lab=vss}
N 180 630 180 660 {lab=vss}
N 180 600 300 600 {lab=vss}
N 300 600 300 660 {lab=vss}
N 680 630 680 660 {lab=vss}
N 680 600 800 600 {lab=vss}
N 800 600 800 660 {lab=vss}
N 180 510 180 540 {lab=dummy_n}
N 180 540 180 570 {lab=dummy_n}
N 180 540 360 540 {lab=dummy_n}
N 140 480 120 480 {lab=on}
N 120 480 120 540 {lab=on}
N 120 540 120 600 {lab=on}
N 120 600 140 600 {lab=on}
N 60 540 120 540 {lab=on}
N 680 510 680 540 {lab=dummy_p}
N 680 540 680 570 {lab=dummy_p}
N 680 540 860 540 {lab=dummy_p}
N 640 480 620 480 {lab=dummy_n}
N 620 480 620 540 {lab=dummy_n}
N 620 540 620 600 {lab=dummy_n}
N 620 600 640 600 {lab=dummy_n}
