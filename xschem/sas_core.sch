v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 40 -880 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 40 -840 0 0 {name=p5 lab=vth}
C {devices/iopin.sym} 40 -800 0 0 {name=p6 lab=tia_in}
C {devices/iopin.sym} 40 -760 0 0 {name=p7 lab=tia_out}
C {devices/ipin.sym} 40 -720 0 0 {name=p8 lab=ph_in}
C {devices/ipin.sym} 40 -680 0 0 {name=p9 lab=ph_in_b}
C {devices/ipin.sym} 40 -640 0 0 {name=p10 lab=ph_out}
C {devices/ipin.sym} 40 -600 0 0 {name=p11 lab=ph_out_b}
C {devices/ipin.sym} 40 -560 0 0 {name=p12 lab=ph_ref}
C {devices/ipin.sym} 40 -520 0 0 {name=p13 lab=ph_ref_b}
C {devices/ipin.sym} 40 -480 0 0 {name=p14 lab=ph_share}
C {devices/ipin.sym} 40 -440 0 0 {name=p15 lab=ph_share_b}
C {devices/ipin.sym} 40 -400 0 0 {name=p16 lab=ph_empty}
C {devices/ipin.sym} 40 -360 0 0 {name=p17 lab=ph_empty_b}
C {devices/ipin.sym} 40 -320 0 0 {name=p18 lab=strobe}
C {devices/opin.sym} 40 -280 0 0 {name=p19 lab=cmp}
C {sas_cell.sym} 500 -600 0 0 {name=xcell}
C {devices/lab_pin.sym} 590 -690 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 590 -670 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 590 -650 0 1 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 590 -630 0 1 {name=l4 lab=tia_in}
C {devices/lab_pin.sym} 590 -610 0 1 {name=l5 lab=tia_out}
C {devices/lab_pin.sym} 590 -590 0 1 {name=l6 lab=stor}
C {devices/lab_pin.sym} 410 -690 0 0 {name=l7 lab=ph_in}
C {devices/lab_pin.sym} 410 -670 0 0 {name=l8 lab=ph_in_b}
C {devices/lab_pin.sym} 410 -650 0 0 {name=l9 lab=ph_out}
C {devices/lab_pin.sym} 410 -630 0 0 {name=l10 lab=ph_out_b}
C {devices/lab_pin.sym} 410 -610 0 0 {name=l11 lab=ph_ref}
C {devices/lab_pin.sym} 410 -590 0 0 {name=l12 lab=ph_ref_b}
C {devices/lab_pin.sym} 410 -570 0 0 {name=l13 lab=ph_share}
C {devices/lab_pin.sym} 410 -550 0 0 {name=l14 lab=ph_share_b}
C {devices/lab_pin.sym} 410 -530 0 0 {name=l15 lab=ph_empty}
C {devices/lab_pin.sym} 410 -510 0 0 {name=l16 lab=ph_empty_b}
T {serial cell} 430 -760 0 0 0.2 0.2 {}
C {sas_preamp.sym} 500 -200 0 0 {name=xpre}
C {devices/lab_pin.sym} 590 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 590 -210 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 410 -190 0 0 {name=l19 lab=ibias}
C {devices/lab_pin.sym} 410 -230 0 0 {name=l20 lab=stor}
C {devices/lab_pin.sym} 410 -210 0 0 {name=l21 lab=vth}
C {devices/lab_pin.sym} 590 -190 0 1 {name=l22 lab=outp}
C {devices/lab_pin.sym} 590 -170 0 1 {name=l23 lab=outm}
T {preamplifier} 430 -300 0 0 0.2 0.2 {}
C {sas_latch.sym} 900 -200 0 0 {name=xlatch}
C {devices/lab_pin.sym} 990 -220 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 990 -200 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 810 -220 0 0 {name=l26 lab=strobe}
C {devices/lab_pin.sym} 810 -200 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 810 -180 0 0 {name=l28 lab=outm}
C {devices/lab_pin.sym} 990 -180 0 1 {name=l29 lab=cmp}
T {StrongARM latch with its SR latch} 830 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -700 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l30 lab=vcm}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l31 lab=vss}
T {local vcm decoupling, 3.2 pF, takes the charge that empty dumps} 940 -710 0 0 0.2 0.2 {}
