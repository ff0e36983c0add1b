v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -150 -230 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -150 -200 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 250 50 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 140 -220 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 200 200 0 0 {name=p5 lab=vth}
C {devices/iopin.sym} 150 -30 0 0 {name=p6 lab=tia_in}
C {devices/iopin.sym} 150 -10 0 0 {name=p7 lab=tia_out}
C {devices/ipin.sym} -150 -90 0 0 {name=p8 lab=ph_in}
C {devices/ipin.sym} -150 -70 0 0 {name=p9 lab=ph_in_b}
C {devices/ipin.sym} -150 -50 0 0 {name=p10 lab=ph_out}
C {devices/ipin.sym} -150 -30 0 0 {name=p11 lab=ph_out_b}
C {devices/ipin.sym} -150 -10 0 0 {name=p12 lab=ph_ref}
C {devices/ipin.sym} -150 10 0 0 {name=p13 lab=ph_ref_b}
C {devices/ipin.sym} -150 30 0 0 {name=p14 lab=ph_share}
C {devices/ipin.sym} -150 50 0 0 {name=p15 lab=ph_share_b}
C {devices/ipin.sym} -150 70 0 0 {name=p16 lab=ph_empty}
C {devices/ipin.sym} -150 90 0 0 {name=p17 lab=ph_empty_b}
C {devices/ipin.sym} 650 -20 0 0 {name=p18 lab=strobe}
C {devices/opin.sym} 960 90 0 0 {name=p19 lab=cmp}
C {sas_cell.sym} 0 0 0 0 {name=xcell}
C {devices/lab_pin.sym} 90 -90 0 1 {name=l1 lab=vdd_sw}
C {devices/lab_pin.sym} 90 -70 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 290 10 0 0 {name=l6 lab=stor}
T {serial cell} -70 160 0 0 0.2 0.2 {}
C {sas_preamp.sym} 400 40 0 0 {name=xpre}
C {devices/lab_pin.sym} 490 10 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 490 30 0 1 {name=l18 lab=vss}
T {preamplifier} 330 120 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 650 70 0 0 {name=l22 lab=outp}
C {devices/lab_wire.sym} 630 90 0 0 {name=l23 lab=outm}
C {sas_latch.sym} 800 70 0 0 {name=xlatch}
C {devices/lab_pin.sym} 890 50 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 890 70 0 1 {name=l25 lab=vss}
T {StrongARM latch with its SR latch} 730 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -120 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -120 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l31 lab=vss}
T {local vcm decoupling, 1.6 pF, takes the charge that empty dumps
(25 fC at most) and recovers through vcm's source in a few ns} 400 -140 0 0 0.2 0.2 {}
N -150 -90 -90 -90 {lab=ph_in}
N -150 -70 -90 -70 {lab=ph_in_b}
N -150 -50 -90 -50 {lab=ph_out}
N -150 -30 -90 -30 {lab=ph_out_b}
N -150 -10 -90 -10 {lab=ph_ref}
N -150 10 -90 10 {lab=ph_ref_b}
N -150 30 -90 30 {lab=ph_share}
N -150 50 -90 50 {lab=ph_share_b}
N -150 70 -90 70 {lab=ph_empty}
N -150 90 -90 90 {lab=ph_empty_b}
N 90 -50 140 -50 {lab=vcm}
N 140 -50 140 -170 {lab=vcm}
N 140 -170 140 -220 {lab=vcm}
N 140 -170 260 -170 {lab=vcm}
N 260 -170 260 -150 {lab=vcm}
N 260 -90 260 -70 {lab=vss}
N 260 -170 320 -170 {lab=vcm}
N 320 -170 320 -150 {lab=vcm}
N 320 -90 320 -70 {lab=vss}
N 90 -30 150 -30 {lab=tia_in}
N 90 -10 150 -10 {lab=tia_out}
N 90 10 310 10 {lab=stor}
N 250 30 310 30 {lab=vth_filt}
C {devices/lab_pin.sym} 250 30 0 0 {name=l40 lab=vth_filt}
N 250 50 310 50 {lab=ibias}
N 490 50 580 50 {lab=outp}
N 580 50 580 70 {lab=outp}
N 580 70 710 70 {lab=outp}
N 490 70 540 70 {lab=outm}
N 540 70 540 90 {lab=outm}
N 540 90 710 90 {lab=outm}
N 650 -20 680 -20 {lab=strobe}
N 680 -20 680 50 {lab=strobe}
N 680 50 710 50 {lab=strobe}
N 890 90 960 90 {lab=cmp}
C {sky130_fd_pr/res_high_po.sym} -300 -330 0 0 {name=R1
W=0.35
L=1000
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -360 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -320 -330 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -220 0 0 {name=C2 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -220 0 0 {name=C3 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -190 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l5 lab=vss}
C {devices/lab_wire.sym} -300 -280 0 0 {name=l7 lab=vdd_sw}
T {switch supply filter, 0.91 MOhm and 1.8 pF, 1.6 us.
The wells of the cell's switches and the inverters that
drive their dummies hang on vdd_sw, so a supply edge
reaches the floating bot and stor through the filter only} -420 -480 0 0 0.2 0.2 {}
N -300 -300 -300 -250 {lab=vdd_sw}
N -300 -270 -240 -270 {lab=vdd_sw}
N -240 -270 -240 -250 {lab=vdd_sw}
C {devices/lab_pin.sym} 90 30 0 1 {name=l9 lab=vdd_pair}
C {sky130_fd_pr/res_high_po.sym} -500 -330 0 0 {name=R2
W=0.35
L=306
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -360 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -520 -330 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -220 0 0 {name=C4 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -220 0 0 {name=C5 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 -220 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 -220 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -190 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -620 -190 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -500 -190 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} -440 -190 0 0 {name=l13 lab=vss}
C {devices/lab_wire.sym} -500 -280 0 0 {name=l14 lab=vdd_pair}
T {filter of share and empty, 0.28 MOhm and 3.4 pF, 0.95 us.
They switch every cycle, and their dummy drives draw about
0.1 uA on average; a low resistance keeps that from
sagging vdd_pair over the count} -700 -120 0 0 0.2 0.2 {}
N -500 -300 -500 -250 {lab=vdd_pair}
N -500 -270 -440 -270 {lab=vdd_pair}
N -440 -270 -440 -250 {lab=vdd_pair}
N -500 -270 -560 -270 {lab=vdd_pair}
N -560 -270 -560 -250 {lab=vdd_pair}
N -560 -270 -620 -270 {lab=vdd_pair}
N -620 -270 -620 -250 {lab=vdd_pair}
C {sky130_fd_pr/res_high_po.sym} 200 230 0 0 {name=R3
W=0.35
L=272
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 230 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 200 260 0 0 {name=l42 lab=vth_filt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 230 0 0 {name=C9 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 230 0 0 {name=C10 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l45 lab=vth_filt}
C {devices/lab_pin.sym} 380 260 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l43 lab=vth_filt}
C {devices/lab_pin.sym} 320 260 0 0 {name=l44 lab=vss}
T {vth filter, 0.25 MOhm and 2.05 pF, 0.5 us. The follower on vth
then sees the same gate impedance as the one on the floating stor,
so a supply edge that moves both follower sources stays common
mode at the strobe instead of showing up as a threshold step} 100 290 0 0 0.2 0.2 {}
