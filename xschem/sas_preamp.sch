v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -760 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -220 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 620 -540 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 1480 -540 0 1 {name=p5 lab=inm}
C {devices/iopin.sym} 2680 -200 0 0 {name=p6 lab=outp}
C {devices/iopin.sym} 1820 -200 0 1 {name=p7 lab=outm}
C {sky130_fd_pr/nfet_01v8.sym} 120 -80 0 1 {name=M1
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -540 0 0 {name=M2
L=12
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -540 0 1 {name=M3
L=12
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -680 0 0 {name=M4
L=0.5
W=240
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -680 0 1 {name=M5
L=0.5
W=240
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -380 0 0 {name=M6
L=6
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -280 0 0 {name=M7
L=6
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -180 0 0 {name=M8
L=6
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -80 0 0 {name=M9
L=6
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -380 0 1 {name=M10
L=6
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -280 0 1 {name=M11
L=6
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -180 0 1 {name=M12
L=6
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -80 0 1 {name=M13
L=6
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -220 0 0 {name=M14
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -700 0 1 {name=M15
L=2
W=64
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2230 -680 0 0 {name=M16
L=2
W=384
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -540 0 0 {name=M17
L=4
W=170
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -540 0 1 {name=M18
L=4
W=170
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -80 0 1 {name=M19
L=12
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -80 0 0 {name=M20
L=12
W=24
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2140 -400 0 0 {name=R1
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2360 -400 0 1 {name=R2
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 -710 0 0 {name=R3
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -590 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -400 0 1 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -400 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {Bias and supply filter} 0 -880 0 0 0.4 0.4 {}
T {Input followers} 640 -880 0 0 0.4 0.4 {}
T {Gain stage, common-mode feedback} 1900 -880 0 0 0.4 0.4 {}
N 0 -760 2600 -760 {lab=vdd}
N 0 0 2600 0 {lab=vss}
N 20 -220 100 -220 {lab=ibias}
N 100 -220 220 -220 {lab=ibias}
N 100 -220 100 -140 {lab=ibias}
N 100 -140 100 -110 {lab=ibias}
N 100 -140 160 -140 {lab=ibias}
N 160 -140 160 -80 {lab=ibias}
N 140 -80 680 -80 {lab=ibias}
N 100 -80 100 -50 {lab=vss}
N 100 -50 100 0 {lab=vss}
T {bias diode,
5 uA from ibias} 180 -60 0 0 0.18 0.18 {}
N 260 -220 260 -190 {lab=vss}
N 260 -190 260 -160 {lab=vss}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l1 lab=vss}
T {2.5 uA into the
PMOS diode} 350 -240 0 0 0.18 0.18 {}
N 260 -700 260 -730 {lab=vdd}
N 260 -730 260 -760 {lab=vdd}
N 260 -670 260 -620 {lab=pbias}
N 260 -620 320 -620 {lab=pbias}
N 320 -620 320 -700 {lab=pbias}
N 300 -700 320 -700 {lab=pbias}
N 260 -620 260 -250 {lab=pbias}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l2 lab=pbias}
T {PMOS bias diode,
a sixth of the tail} 60 -710 0 0 0.18 0.18 {}
N 400 -740 400 -760 {lab=vdd}
N 400 -680 720 -680 {lab=vdd_filt}
N 400 -680 400 -620 {lab=vdd_filt}
C {devices/lab_pin.sym} 380 -710 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 560 -680 0 1 {name=l4 lab=vdd_filt}
T {supply filter, about
1 us with C1} 500 -745 0 0 0.18 0.18 {}
N 400 -560 400 -530 {lab=vss}
C {devices/lab_pin.sym} 400 -530 0 1 {name=l5 lab=vss}
T {supply filter capacitor} 500 -580 0 0 0.18 0.18 {}
N 760 -710 760 -760 {lab=vdd}
N 760 -680 760 -650 {lab=drain_p}
N 760 -650 760 -570 {lab=drain_p}
C {devices/lab_pin.sym} 760 -610 0 1 {name=l6 lab=drain_p}
T {cascode keeps vdd off the
follower drain; wide for a low
Vgs, which leaves the follower
more drain voltage at 1.41 V
(body on source, deep n-well
on vdd_filt)} 850 -730 0 0 0.18 0.18 {}
N 620 -540 720 -540 {lab=inp}
N 760 -540 760 -510 {lab=follow_p}
N 760 -510 760 -410 {lab=follow_p}
C {devices/lab_pin.sym} 760 -450 0 1 {name=l7 lab=follow_p}
T {input follower, 288 um2 for
0.45 mV pair sigma, W/L 2 keeps
it saturated at 1.41 V; body on
source (deep n-well assumed)} 850 -585 0 0 0.18 0.18 {}
N 680 -380 680 -280 {lab=ibias}
N 680 -280 680 -180 {lab=ibias}
N 680 -180 680 -80 {lab=ibias}
N 680 -380 720 -380 {lab=ibias}
N 680 -280 720 -280 {lab=ibias}
N 680 -180 720 -180 {lab=ibias}
N 680 -80 720 -80 {lab=ibias}
N 760 -350 760 -310 {lab=sink_p1}
N 760 -250 760 -210 {lab=sink_p2}
N 760 -150 760 -110 {lab=sink_p3}
N 760 -50 760 0 {lab=vss}
C {devices/lab_pin.sym} 760 -330 0 1 {name=l8 lab=sink_p1}
C {devices/lab_pin.sym} 760 -230 0 1 {name=l9 lab=sink_p2}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l10 lab=sink_p3}
T {follower sink, 5 uA, four W=24
L=6 units in series (576 um2) so
its current mismatch refers
below 0.2 mV} 850 -365 0 0 0.18 0.18 {}
N 760 -380 1060 -380 {lab=vss}
N 760 -280 1060 -280 {lab=vss}
N 760 -180 1060 -180 {lab=vss}
N 760 -80 1060 -80 {lab=vss}
N 1060 -380 1360 -380 {lab=vss}
N 1060 -280 1360 -280 {lab=vss}
N 1060 -180 1360 -180 {lab=vss}
N 1060 -80 1360 -80 {lab=vss}
N 1060 -380 1060 -280 {lab=vss}
N 1060 -280 1060 -180 {lab=vss}
N 1060 -180 1060 -80 {lab=vss}
N 1060 -80 1060 0 {lab=vss}
N 1360 -710 1360 -760 {lab=vdd}
N 1360 -680 1360 -650 {lab=drain_m}
N 1360 -650 1360 -570 {lab=drain_m}
C {devices/lab_pin.sym} 1360 -610 0 0 {name=l11 lab=drain_m}
C {devices/lab_pin.sym} 1400 -680 0 1 {name=l12 lab=vdd_filt}
T {cascode, matched to M4
(deep n-well on vdd_filt)} 1520 -700 0 0 0.18 0.18 {}
N 1400 -540 1480 -540 {lab=inm}
N 1360 -540 1360 -510 {lab=follow_m}
N 1360 -510 1360 -410 {lab=follow_m}
C {devices/lab_pin.sym} 1360 -450 0 0 {name=l13 lab=follow_m}
T {reference follower, matched
to M2 (deep n-well assumed)} 1560 -565 0 0 0.18 0.18 {}
N 1440 -380 1440 -280 {lab=ibias}
N 1440 -280 1440 -180 {lab=ibias}
N 1440 -180 1440 -80 {lab=ibias}
N 1400 -380 1440 -380 {lab=ibias}
N 1400 -280 1440 -280 {lab=ibias}
N 1400 -180 1440 -180 {lab=ibias}
N 1400 -80 1440 -80 {lab=ibias}
C {devices/lab_pin.sym} 1440 -230 0 1 {name=l14 lab=ibias}
N 1360 -350 1360 -310 {lab=sink_m1}
N 1360 -250 1360 -210 {lab=sink_m2}
N 1360 -150 1360 -110 {lab=sink_m3}
N 1360 -50 1360 0 {lab=vss}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l15 lab=sink_m1}
C {devices/lab_pin.sym} 1360 -230 0 0 {name=l16 lab=sink_m2}
C {devices/lab_pin.sym} 1360 -130 0 0 {name=l17 lab=sink_m3}
T {follower sink, 5 uA, four W=24
L=6 units in series (576 um2) so
its current mismatch refers
below 0.2 mV} 1500 -365 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 2210 -680 0 0 {name=l18 lab=pbias}
N 2250 -680 2250 -710 {lab=vdd}
N 2250 -710 2250 -760 {lab=vdd}
N 2250 -650 2250 -610 {lab=tail}
N 1900 -610 2600 -610 {lab=tail}
N 1900 -610 1900 -570 {lab=tail}
N 2600 -610 2600 -570 {lab=tail}
C {devices/lab_pin.sym} 2080 -610 0 1 {name=l19 lab=tail}
T {gain stage tail, 12 uA; W/L 192
for deep weak inversion, so it
stays saturated on the 0.18 V
left at ss_cold and its current
holds through a vdd edge} 2340 -725 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1860 -540 0 0 {name=l20 lab=follow_p}
N 1900 -540 1900 -570 {lab=tail}
T {gain pair, 680 um2 for
0.32 mV pair sigma, since the
follower sinks take a share
the plan left them no room for} 1990 -565 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 2640 -540 0 1 {name=l21 lab=follow_m}
N 2600 -540 2600 -570 {lab=tail}
T {gain pair,
matched to M17} 2400 -565 0 0 0.18 0.18 {}
N 1900 -510 1900 -460 {lab=outm}
N 1900 -460 1900 -200 {lab=outm}
N 1900 -200 1900 -110 {lab=outm}
N 1820 -200 1900 -200 {lab=outm}
N 1900 -460 2140 -460 {lab=outm}
N 2000 -460 2000 -430 {lab=outm}
N 2140 -460 2140 -430 {lab=outm}
N 2600 -510 2600 -460 {lab=outp}
N 2600 -460 2600 -200 {lab=outp}
N 2600 -200 2600 -110 {lab=outp}
N 2600 -200 2680 -200 {lab=outp}
N 2360 -460 2600 -460 {lab=outp}
N 2360 -460 2360 -430 {lab=outp}
N 2500 -460 2500 -430 {lab=outp}
N 2000 -370 2000 -340 {lab=out_cm}
N 2140 -370 2140 -340 {lab=out_cm}
N 2360 -370 2360 -340 {lab=out_cm}
N 2500 -370 2500 -340 {lab=out_cm}
N 2000 -340 2500 -340 {lab=out_cm}
N 2250 -340 2250 -80 {lab=out_cm}
N 1940 -80 2560 -80 {lab=out_cm}
C {devices/lab_pin.sym} 2250 -200 0 1 {name=l22 lab=out_cm}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2380 -400 0 1 {name=l24 lab=vss}
T {common-mode sense; sets
the differential gain
with the pair gm} 1940 -320 0 0 0.18 0.18 {}
T {lead across R1, 0.2 pF puts
a zero near the common-mode
crossover; 40 deg of margin
without it} 1940 -260 0 0 0.18 0.18 {}
T {common-mode sense,
matched to R1} 2270 -320 0 0 0.18 0.18 {}
T {lead across R2,
matched to C2} 2270 -260 0 0 0.18 0.18 {}
N 1900 -80 1900 -50 {lab=vss}
N 1900 -50 1900 0 {lab=vss}
N 2600 -80 2600 -50 {lab=vss}
N 2600 -50 2600 0 {lab=vss}
T {current-source load, long
and wide so its mismatch
refers below 0.2 mV} 1640 -110 0 0 0.18 0.18 {}
T {load, matched to M19} 2690 -95 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -580 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2600 -610 2720 -610 {lab=tail}
N 2720 -550 2720 -520 {lab=vss}
C {devices/lab_pin.sym} 2720 -520 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -580 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2720 -610 2800 -610 {lab=tail}
N 2800 -550 2800 -520 {lab=vss}
C {devices/lab_pin.sym} 2800 -520 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 -580 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2800 -610 2880 -610 {lab=tail}
N 2880 -550 2880 -520 {lab=vss}
C {devices/lab_pin.sym} 2880 -520 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -580 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2880 -610 2960 -610 {lab=tail}
N 2960 -550 2960 -520 {lab=vss}
C {devices/lab_pin.sym} 2960 -520 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -580 0 0 {name=C8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2960 -610 3040 -610 {lab=tail}
N 3040 -550 3040 -520 {lab=vss}
C {devices/lab_pin.sym} 3040 -520 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 -580 0 0 {name=C9 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3040 -610 3120 -610 {lab=tail}
N 3120 -550 3120 -520 {lab=vss}
C {devices/lab_pin.sym} 3120 -520 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -580 0 0 {name=C10 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3120 -610 3200 -610 {lab=tail}
N 3200 -550 3200 -520 {lab=vss}
C {devices/lab_pin.sym} 3200 -520 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 -580 0 0 {name=C11 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3200 -610 3280 -610 {lab=tail}
N 3280 -550 3280 -520 {lab=vss}
C {devices/lab_pin.sym} 3280 -520 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 -580 0 0 {name=C12 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3280 -610 3360 -610 {lab=tail}
N 3360 -550 3360 -520 {lab=vss}
C {devices/lab_pin.sym} 3360 -520 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 -580 0 0 {name=C13 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3360 -610 3440 -610 {lab=tail}
N 3440 -550 3440 -520 {lab=vss}
C {devices/lab_pin.sym} 3440 -520 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 -580 0 0 {name=C14 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3440 -610 3520 -610 {lab=tail}
N 3520 -550 3520 -520 {lab=vss}
C {devices/lab_pin.sym} 3520 -520 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -580 0 0 {name=C15 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3520 -610 3600 -610 {lab=tail}
N 3600 -550 3600 -520 {lab=vss}
C {devices/lab_pin.sym} 3600 -520 0 1 {name=l51 lab=vss}
T {tail to vss, twelve 22 um MIM
units, 12 pF, with M21 under them} 2700 -800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -560 0 0 {name=M21
L=20
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=12
model=nfet_01v8
spiceprefix=X}
N 3600 -610 3660 -610 {lab=tail}
N 3660 -610 3660 -560 {lab=tail}
N 3660 -560 3680 -560 {lab=tail}
N 3720 -590 3760 -590 {lab=vss}
N 3720 -560 3760 -560 {lab=vss}
N 3720 -530 3760 -530 {lab=vss}
N 3760 -590 3760 -520 {lab=vss}
C {devices/lab_pin.sym} 3760 -520 0 1 {name=l52 lab=vss}
T {twelve gates of 20 x 20 um under
the MIM units, 37 pF in inversion:
with the MIM, 49 pF hold the tail
through a supply edge, so the gain
pair moves the followers less before
out opens} 3640 -740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -340 0 0 {name=M23
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -240 0 0 {name=M22
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -290 0 0 {name=M24
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
N 3920 -370 3920 -400 {lab=vdd}
N 3920 -340 3960 -340 {lab=vdd}
N 3960 -340 3960 -400 {lab=vdd}
N 3920 -400 3960 -400 {lab=vdd}
C {devices/lab_pin.sym} 3920 -400 0 0 {name=l53 lab=vdd}
N 3860 -340 3880 -340 {lab=vss}
C {devices/lab_pin.sym} 3860 -340 0 0 {name=l54 lab=vss}
N 3920 -310 3920 -290 {lab=startup}
N 3920 -290 3920 -270 {lab=startup}
N 3920 -290 4020 -290 {lab=startup}
C {devices/lab_pin.sym} 3970 -290 0 1 {name=l55 lab=startup}
N 3860 -240 3880 -240 {lab=out_cm}
C {devices/lab_pin.sym} 3860 -240 0 0 {name=l56 lab=out_cm}
N 3920 -210 3920 -180 {lab=vss}
N 3920 -240 3960 -240 {lab=vss}
N 3960 -240 3960 -180 {lab=vss}
N 3920 -180 3960 -180 {lab=vss}
C {devices/lab_pin.sym} 3920 -180 0 0 {name=l57 lab=vss}
N 4060 -320 4060 -350 {lab=vdd}
C {devices/lab_pin.sym} 4060 -350 0 1 {name=l58 lab=vdd}
N 4060 -260 4060 -230 {lab=tail}
C {devices/lab_pin.sym} 4060 -230 0 1 {name=l59 lab=tail}
N 4060 -290 4100 -290 {lab=vss}
C {devices/lab_pin.sym} 4100 -290 0 1 {name=l60 lab=vss}
T {start-up: long and weak, 0.3 to
0.9 uA, so M22 holds startup
near vss once out_cm is up} 3640 -420 0 0 0.18 0.18 {}
T {senses out_cm, near vss
while the pair is off} 3640 -200 0 0 0.18 0.18 {}
T {charges the tail while
startup is high; in use its
gate is near vss and its
source at the tail, so it is off} 4120 -320 0 0 0.18 0.18 {}
