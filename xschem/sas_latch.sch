v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=strobe}
C {devices/ipin.sym} 40 -880 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 40 -840 0 0 {name=p5 lab=inm}
C {devices/iopin.sym} 40 -800 0 0 {name=p6 lab=cmp}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -730 0 1 {name=l1 lab=strobe_b}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l3 lab=strobe}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l4 lab=vss}
T {strobe inverter} 360 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -700 0 0 {name=M2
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
C {devices/lab_pin.sym} 640 -730 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 640 -670 0 1 {name=l6 lab=strobe_b}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l7 lab=strobe}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -700 0 0 {name=M3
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
C {devices/lab_pin.sym} 960 -730 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 960 -670 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l11 lab=strobe_b}
C {devices/lab_pin.sym} 960 -700 0 1 {name=l12 lab=vdd}
T {tail switch, on while strobe is high, sized for the larger input pair} 1000 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -700 0 0 {name=M4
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
C {devices/lab_pin.sym} 1280 -730 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1280 -670 0 1 {name=l14 lab=node_a}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 1280 -700 0 1 {name=l16 lab=vdd}
T {low-threshold PMOS input, since the inputs sit near 0.7 V and vdd can be 1.62 V. 16 um2 keeps its offset near 4 mV, which the preamplifier's gain of 20 divides to 0.2 mV} 1320 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -700 0 0 {name=M5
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
C {devices/lab_pin.sym} 1600 -730 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1600 -670 0 1 {name=l18 lab=node_b}
C {devices/lab_pin.sym} 1560 -700 0 0 {name=l19 lab=inm}
C {devices/lab_pin.sym} 1600 -700 0 1 {name=l20 lab=vdd}
T {input, matched to M4} 1640 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -700 0 0 {name=M6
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
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l21 lab=node_a}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l22 lab=out_a}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l23 lab=out_b}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l24 lab=vdd}
T {cross-coupled PMOS, 2 um2 for its share of the offset} 1960 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=M7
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l25 lab=node_b}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l26 lab=out_b}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l27 lab=out_a}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 -500 0 0 {name=M8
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
C {devices/lab_pin.sym} 640 -530 0 1 {name=l29 lab=out_a}
C {devices/lab_pin.sym} 640 -470 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 600 -500 0 0 {name=l31 lab=out_b}
C {devices/lab_pin.sym} 640 -500 0 1 {name=l32 lab=vss}
T {cross-coupled NMOS, 0.6 um2 for its share of the offset} 680 -560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -500 0 0 {name=M9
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
C {devices/lab_pin.sym} 960 -530 0 1 {name=l33 lab=out_b}
C {devices/lab_pin.sym} 960 -470 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l35 lab=out_a}
C {devices/lab_pin.sym} 960 -500 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -500 0 0 {name=M10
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
C {devices/lab_pin.sym} 1280 -530 0 1 {name=l37 lab=out_a}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l39 lab=strobe_b}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l40 lab=vss}
T {reset to vss} 1320 -560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -500 0 0 {name=M11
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
C {devices/lab_pin.sym} 1600 -530 0 1 {name=l41 lab=out_b}
C {devices/lab_pin.sym} 1600 -470 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1560 -500 0 0 {name=l43 lab=strobe_b}
C {devices/lab_pin.sym} 1600 -500 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=M12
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
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l45 lab=node_a}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l47 lab=strobe_b}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M13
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l49 lab=node_b}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l51 lab=strobe_b}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M14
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
C {devices/lab_pin.sym} 640 -330 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l54 lab=nor_a}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l55 lab=out_a}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l56 lab=vdd}
T {SR latch, NOR pair} 680 -360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=M15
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
C {devices/lab_pin.sym} 960 -330 0 1 {name=l57 lab=nor_a}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l58 lab=hold}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l59 lab=hold_b}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -300 0 0 {name=M16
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
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l61 lab=hold}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l63 lab=out_a}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -300 0 0 {name=M17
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
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l65 lab=hold}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l67 lab=hold_b}
C {devices/lab_pin.sym} 1600 -300 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M18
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
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l70 lab=nor_b}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l71 lab=out_b}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M19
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l73 lab=nor_b}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l74 lab=hold_b}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l75 lab=hold}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=M20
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
C {devices/lab_pin.sym} 640 -130 0 1 {name=l77 lab=hold_b}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l79 lab=out_b}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 -100 0 0 {name=M21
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
C {devices/lab_pin.sym} 960 -130 0 1 {name=l81 lab=hold_b}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l83 lab=hold}
C {devices/lab_pin.sym} 960 -100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -100 0 0 {name=M22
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
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l86 lab=cmp}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l87 lab=hold_b}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l88 lab=vdd}
T {output buffer for one standard-cell input} 1320 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -100 0 0 {name=M23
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
C {devices/lab_pin.sym} 1600 -130 0 1 {name=l89 lab=cmp}
C {devices/lab_pin.sym} 1600 -70 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l91 lab=hold_b}
C {devices/lab_pin.sym} 1600 -100 0 1 {name=l92 lab=vss}
