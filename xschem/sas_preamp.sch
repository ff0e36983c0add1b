v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 40 -880 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 40 -840 0 0 {name=p5 lab=inm}
C {devices/iopin.sym} 40 -800 0 0 {name=p6 lab=outp}
C {devices/iopin.sym} 40 -760 0 0 {name=p7 lab=outm}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -730 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l4 lab=vss}
T {bias diode, 5 uA from ibias} 360 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -700 0 0 {name=M2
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
C {devices/lab_pin.sym} 640 -730 0 1 {name=l5 lab=drain_p}
C {devices/lab_pin.sym} 640 -670 0 1 {name=l6 lab=follow_p}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l8 lab=follow_p}
T {input follower, 288 um2 for 0.45 mV pair sigma, W/L 2 keeps it saturated at 1.41 V; body on source (deep n-well assumed)} 680 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -700 0 0 {name=M3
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
C {devices/lab_pin.sym} 960 -730 0 1 {name=l9 lab=drain_m}
C {devices/lab_pin.sym} 960 -670 0 1 {name=l10 lab=follow_m}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l11 lab=inm}
C {devices/lab_pin.sym} 960 -700 0 1 {name=l12 lab=follow_m}
T {reference follower, matched to M2 (deep n-well assumed)} 1000 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -700 0 0 {name=M4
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
C {devices/lab_pin.sym} 1280 -730 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1280 -670 0 1 {name=l14 lab=drain_p}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l15 lab=vdd_filt}
C {devices/lab_pin.sym} 1280 -700 0 1 {name=l16 lab=drain_p}
T {cascode keeps vdd off the follower drain; wide for a low Vgs, which leaves the follower more drain voltage at 1.41 V (body on source, deep n-well on vdd_filt)} 1320 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -700 0 0 {name=M5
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
C {devices/lab_pin.sym} 1600 -730 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1600 -670 0 1 {name=l18 lab=drain_m}
C {devices/lab_pin.sym} 1560 -700 0 0 {name=l19 lab=vdd_filt}
C {devices/lab_pin.sym} 1600 -700 0 1 {name=l20 lab=drain_m}
T {cascode, matched to M4 (deep n-well on vdd_filt)} 1640 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -700 0 0 {name=M6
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
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l21 lab=follow_p}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l22 lab=sink_p1}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l24 lab=vss}
T {follower sink, 5 uA, four W=24 L=6 units in series (576 um2) so its current mismatch refers below 0.2 mV} 1960 -760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=M7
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l25 lab=sink_p1}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l26 lab=sink_p2}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -500 0 0 {name=M8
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
C {devices/lab_pin.sym} 640 -530 0 1 {name=l29 lab=sink_p2}
C {devices/lab_pin.sym} 640 -470 0 1 {name=l30 lab=sink_p3}
C {devices/lab_pin.sym} 600 -500 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 640 -500 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 -500 0 0 {name=M9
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
C {devices/lab_pin.sym} 960 -530 0 1 {name=l33 lab=sink_p3}
C {devices/lab_pin.sym} 960 -470 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 960 -500 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -500 0 0 {name=M10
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
C {devices/lab_pin.sym} 1280 -530 0 1 {name=l37 lab=follow_m}
C {devices/lab_pin.sym} 1280 -470 0 1 {name=l38 lab=sink_m1}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l40 lab=vss}
T {follower sink, 5 uA, four W=24 L=6 units in series (576 um2) so its current mismatch refers below 0.2 mV} 1320 -560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -500 0 0 {name=M11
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
C {devices/lab_pin.sym} 1600 -530 0 1 {name=l41 lab=sink_m1}
C {devices/lab_pin.sym} 1600 -470 0 1 {name=l42 lab=sink_m2}
C {devices/lab_pin.sym} 1560 -500 0 0 {name=l43 lab=ibias}
C {devices/lab_pin.sym} 1600 -500 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=M12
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
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l45 lab=sink_m2}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l46 lab=sink_m3}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l47 lab=ibias}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M13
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l49 lab=sink_m3}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l51 lab=ibias}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=M14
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
C {devices/lab_pin.sym} 640 -330 0 1 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l55 lab=ibias}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l56 lab=vss}
T {2.5 uA into the PMOS diode} 680 -360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=M15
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
C {devices/lab_pin.sym} 960 -330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l58 lab=pbias}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l59 lab=pbias}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l60 lab=vdd}
T {PMOS bias diode, a sixth of the tail} 1000 -360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=M16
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
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l62 lab=tail}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l63 lab=pbias}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l64 lab=vdd}
T {gain stage tail, 12 uA; W/L 192 for deep weak inversion, so it stays saturated on the 0.18 V left at ss_cold and its current holds through a vdd edge} 1320 -360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -300 0 0 {name=M17
L=4
W=85
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l65 lab=tail}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l66 lab=outm}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l67 lab=follow_p}
C {devices/lab_pin.sym} 1600 -300 0 1 {name=l68 lab=tail}
T {gain pair, 340 um2 for 0.37 mV pair sigma, weak inversion for gm} 1640 -360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M18
L=4
W=85
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l69 lab=tail}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l70 lab=outp}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l71 lab=follow_m}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l72 lab=tail}
T {gain pair, matched to M17} 1960 -360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M19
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l73 lab=outm}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l75 lab=out_cm}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l76 lab=vss}
T {current-source load, long and wide so its mismatch refers below 0.2 mV} 360 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=M20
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
C {devices/lab_pin.sym} 640 -130 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l79 lab=out_cm}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l80 lab=vss}
T {load, matched to M19} 680 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 940 -100 0 0 {name=R1
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 -130 0 1 {name=l81 lab=outm}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l82 lab=out_cm}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l83 lab=vss}
T {common-mode sense; sets the differential gain with the pair gm} 1000 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -100 0 0 {name=R2
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l84 lab=outp}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l85 lab=out_cm}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l86 lab=vss}
T {common-mode sense, matched to R1} 1320 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1580 -100 0 0 {name=R3
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l88 lab=vdd_filt}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l89 lab=vss}
T {supply filter, about 1 us with C1} 1640 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -100 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -130 0 1 {name=l90 lab=vdd_filt}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l91 lab=vss}
T {supply filter capacitor} 1960 -160 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 100 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 70 0 1 {name=l92 lab=outm}
C {devices/lab_pin.sym} 940 130 0 1 {name=l93 lab=out_cm}
T {lead across R1, 0.2 pF puts a zero near the common-mode crossover; 40 deg of margin without it} 980 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 100 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l94 lab=outp}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l95 lab=out_cm}
T {lead across R2, matched to C2} 1280 80 0 0 0.18 0.18 {}
