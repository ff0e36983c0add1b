v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1700 -940 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1700 -900 2 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1700 -980 2 0 {name=p17 lab=vdd_pair}
C {devices/iopin.sym} 1740 -360 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -300 330 2 0 {name=p4 lab=tia_in}
C {devices/iopin.sym} -300 -570 2 0 {name=p5 lab=tia_out}
C {devices/iopin.sym} 1740 -750 0 0 {name=p6 lab=stor}
C {devices/ipin.sym} -1700 -840 0 0 {name=p7 lab=ph_in}
C {devices/ipin.sym} -1700 -800 0 0 {name=p8 lab=ph_in_b}
C {devices/ipin.sym} -1700 -760 0 0 {name=p9 lab=ph_out}
C {devices/ipin.sym} -1700 -720 0 0 {name=p10 lab=ph_out_b}
C {devices/ipin.sym} -1700 -680 0 0 {name=p11 lab=ph_ref}
C {devices/ipin.sym} -1700 -640 0 0 {name=p12 lab=ph_ref_b}
C {devices/ipin.sym} -1700 -600 0 0 {name=p13 lab=ph_share}
C {devices/ipin.sym} -1700 -560 0 0 {name=p14 lab=ph_share_b}
C {devices/ipin.sym} -1700 -520 0 0 {name=p15 lab=ph_empty}
C {devices/ipin.sym} -1700 -480 0 0 {name=p16 lab=ph_empty_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -700 0 0 {name=CS1 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -700 0 0 {name=CS2 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -700 0 0 {name=CS3 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -700 0 0 {name=CS4 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -700 0 0 {name=CS5 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -500 0 0 {name=CS6 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -500 0 0 {name=CS7 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -500 0 0 {name=CS8 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -500 0 0 {name=CS9 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -500 0 0 {name=CS10 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -300 0 0 {name=CS11 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -300 0 0 {name=CS12 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -300 0 0 {name=CS13 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -300 0 0 {name=CS14 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -300 0 0 {name=CS15 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -100 0 0 {name=CS16 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -100 0 0 {name=CS17 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -100 0 0 {name=CS18 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -100 0 0 {name=CS19 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -100 0 0 {name=CS20 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 100 0 0 {name=CS21 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 100 0 0 {name=CS22 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 100 0 0 {name=CS23 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 100 0 0 {name=CS24 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 100 0 0 {name=CS25 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 300 0 0 {name=CS26 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 300 0 0 {name=CS27 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 300 0 0 {name=CS28 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 300 0 0 {name=CS29 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 300 0 0 {name=CS30 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 500 0 0 {name=CS31 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 500 0 0 {name=CS32 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 500 0 0 {name=CS33 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 500 0 0 {name=CS34 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 500 0 0 {name=CS35 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 700 0 0 {name=CS36 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 700 0 0 {name=CS37 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 700 0 0 {name=CS38 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 700 0 0 {name=CS39 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 700 0 0 {name=CS40 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 900 0 0 {name=CS41 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 900 0 0 {name=CS42 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 900 0 0 {name=CS43 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 900 0 0 {name=CS44 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 900 0 0 {name=CS45 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 1100 0 0 {name=CS46 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 1100 0 0 {name=CS47 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 1100 0 0 {name=CS48 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 1100 0 0 {name=CS49 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 1100 0 0 {name=CS50 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
T {50 storage units of 40 fF, 2.00 pF, top plate on stor.
Each unit is its own instance so that a mismatch run draws each one.} -1460 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1090 -470 0 0 {name=C2 model=cap_mim_m3_1 W=4.24 L=4.24 MF=1 spiceprefix=X}
T {dosing unit, 4.24 um. The fixed capacitance on dose
(wiring, junctions, share's charge) is balanced by metal
plates of stor under the array, so the step holds over
the MIM corner; see model/error_budget.py
and doc/extraction.rst} 760 -330 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} -200 240 0 0 {name=xin1}
C {devices/lab_pin.sym} -290 210 0 0 {name=l13 lab=ph_in}
C {devices/lab_pin.sym} -290 230 0 0 {name=l14 lab=ph_in_b}
C {devices/lab_pin.sym} -110 250 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -110 270 0 1 {name=l16 lab=vss}
T {joins bot to the TIA input, three low-threshold
gates, 3.2 kOhm together at vcm at ss_cold} -240 360 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 180 240 0 0 {name=xin2}
C {devices/lab_pin.sym} 90 210 0 0 {name=l19 lab=ph_in}
C {devices/lab_pin.sym} 90 230 0 0 {name=l20 lab=ph_in_b}
C {devices/lab_pin.sym} 270 250 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 270 270 0 1 {name=l22 lab=vss}
T {second of in} 140 360 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 560 240 0 0 {name=xin3}
C {devices/lab_pin.sym} 470 210 0 0 {name=l25 lab=ph_in}
C {devices/lab_pin.sym} 470 230 0 0 {name=l26 lab=ph_in_b}
C {devices/lab_pin.sym} 650 250 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 650 270 0 1 {name=l28 lab=vss}
T {third of in} 520 360 0 0 0.2 0.2 {}
C {sas_tgate_out.sym} -200 -660 0 0 {name=xout1}
C {devices/lab_pin.sym} -290 -690 0 0 {name=l31 lab=ph_out}
C {devices/lab_pin.sym} -290 -670 0 0 {name=l32 lab=ph_out_b}
C {devices/lab_pin.sym} -110 -650 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -110 -630 0 1 {name=l34 lab=vss}
T {joins stor to the TIA output, three gates with a low-threshold
n and a standard p device, 61 kOhm together at worst over 0.85
to 1.41 V at ss_cold. A low-threshold p device (3.5 kOhm) leaked
22 nA into stor at ff, 1.62 V and 70 C while out was open.} -240 -540 0 0 0.2 0.2 {}
C {sas_tgate_out.sym} 180 -660 0 0 {name=xout2}
C {devices/lab_pin.sym} 90 -690 0 0 {name=l37 lab=ph_out}
C {devices/lab_pin.sym} 90 -670 0 0 {name=l38 lab=ph_out_b}
C {devices/lab_pin.sym} 270 -650 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 270 -630 0 1 {name=l40 lab=vss}
T {second of out} 200 -490 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 940 240 0 0 {name=xref1}
C {devices/lab_pin.sym} 1030 230 0 1 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 850 210 0 0 {name=l43 lab=ph_ref}
C {devices/lab_pin.sym} 850 230 0 0 {name=l44 lab=ph_ref_b}
C {devices/lab_pin.sym} 1030 250 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1030 270 0 1 {name=l46 lab=vss}
T {holds bot on vcm, three gates like in} 860 360 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 1320 240 0 0 {name=xref2}
C {devices/lab_pin.sym} 1410 230 0 1 {name=l48 lab=vcm}
C {devices/lab_pin.sym} 1230 210 0 0 {name=l49 lab=ph_ref}
C {devices/lab_pin.sym} 1230 230 0 0 {name=l50 lab=ph_ref_b}
C {devices/lab_pin.sym} 1410 250 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1410 270 0 1 {name=l52 lab=vss}
T {second of ref} 1280 360 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 1700 240 0 0 {name=xref3}
C {devices/lab_pin.sym} 1790 230 0 1 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 1610 210 0 0 {name=l55 lab=ph_ref}
C {devices/lab_pin.sym} 1610 230 0 0 {name=l56 lab=ph_ref_b}
C {devices/lab_pin.sym} 1790 250 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1790 270 0 1 {name=l58 lab=vss}
T {third of ref} 1660 360 0 0 0.2 0.2 {}
C {sas_tgate.sym} 940 -660 0 0 {name=xshare}
C {devices/lab_pin.sym} 850 -690 0 0 {name=l61 lab=ph_share}
C {devices/lab_pin.sym} 850 -670 0 0 {name=l62 lab=ph_share_b}
C {devices/lab_pin.sym} 1030 -650 0 1 {name=l63 lab=vdd_pair}
C {devices/lab_pin.sym} 1030 -630 0 1 {name=l64 lab=vss}
T {shares stor with the dosing unit. A standard gate,
222 kOhm at worst at ss_cold, a 9 ns time constant
on the dosing unit, eleven of them in the share phase. A low-threshold gate would add
channel charge and junction capacitance on dose,
where 1 fF moves the step by 2% of itself. share and empty
switch every cycle, so their well and dummy drives
have a supply filter of their own, vdd_pair.} 760 -560 0 0 0.2 0.2 {}
C {sas_tgate.sym} 1460 -450 0 0 {name=xempty}
C {devices/lab_pin.sym} 1370 -480 0 0 {name=l67 lab=ph_empty}
C {devices/lab_pin.sym} 1370 -460 0 0 {name=l68 lab=ph_empty_b}
C {devices/lab_pin.sym} 1550 -440 0 1 {name=l69 lab=vdd_pair}
C {devices/lab_pin.sym} 1550 -420 0 1 {name=l70 lab=vss}
T {empties the dosing unit to vcm, a standard gate
for the same reason as share (88 kOhm at ss_cold,
3.5 ns on 40 fF)} 1380 -330 0 0 0.2 0.2 {}
C {sas_tgate_out.sym} 560 -660 0 0 {name=xout3}
C {devices/lab_pin.sym} 470 -690 0 0 {name=l73 lab=ph_out}
C {devices/lab_pin.sym} 470 -670 0 0 {name=l74 lab=ph_out_b}
C {devices/lab_pin.sym} 650 -650 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 650 -630 0 1 {name=l76 lab=vss}
T {third of out} 560 -490 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} -300 150 0 0 {name=l1 lab=bot}
C {devices/lab_wire.sym} 1300 -520 0 0 {name=l2 lab=dose}
N -90 -750 290 -750 {lab=stor}
N 290 -750 670 -750 {lab=stor}
N 670 -750 1050 -750 {lab=stor}
N 1050 -750 1370 -750 {lab=stor}
N 1370 -750 1540 -750 {lab=stor}
N 1540 -750 1740 -750 {lab=stor}
N -110 -690 -90 -690 {lab=stor}
N -90 -690 -90 -750 {lab=stor}
N 270 -690 290 -690 {lab=stor}
N 290 -690 290 -750 {lab=stor}
N 650 -690 670 -690 {lab=stor}
N 670 -690 670 -750 {lab=stor}
N 1030 -690 1050 -690 {lab=stor}
N 1050 -690 1050 -750 {lab=stor}
N -110 -670 -50 -670 {lab=tia_out}
N -50 -670 -50 -570 {lab=tia_out}
N 270 -670 330 -670 {lab=tia_out}
N 330 -670 330 -570 {lab=tia_out}
N 650 -670 710 -670 {lab=tia_out}
N 710 -670 710 -570 {lab=tia_out}
N -300 -570 -50 -570 {lab=tia_out}
N -50 -570 330 -570 {lab=tia_out}
N 330 -570 710 -570 {lab=tia_out}
N 1030 -670 1090 -670 {lab=dose}
N 1090 -670 1090 -520 {lab=dose}
N 1090 -520 1090 -500 {lab=dose}
N 1090 -520 1590 -520 {lab=dose}
N 1590 -520 1590 -480 {lab=dose}
N 1590 -480 1550 -480 {lab=dose}
N 1090 -440 1090 -360 {lab=vcm}
N 1090 -360 1630 -360 {lab=vcm}
N 1630 -360 1740 -360 {lab=vcm}
N 1550 -460 1630 -460 {lab=vcm}
N 1630 -460 1630 -360 {lab=vcm}
N -90 150 290 150 {lab=bot}
N 290 150 670 150 {lab=bot}
N 670 150 1050 150 {lab=bot}
N 1050 150 1430 150 {lab=bot}
N 1430 150 1810 150 {lab=bot}
N -110 210 -90 210 {lab=bot}
N -90 210 -90 150 {lab=bot}
N 270 210 290 210 {lab=bot}
N 290 210 290 150 {lab=bot}
N 650 210 670 210 {lab=bot}
N 670 210 670 150 {lab=bot}
N 1030 210 1050 210 {lab=bot}
N 1050 210 1050 150 {lab=bot}
N 1410 210 1430 210 {lab=bot}
N 1430 210 1430 150 {lab=bot}
N 1790 210 1810 210 {lab=bot}
N 1810 210 1810 150 {lab=bot}
N -110 230 -50 230 {lab=tia_in}
N -50 230 -50 330 {lab=tia_in}
N 270 230 330 230 {lab=tia_in}
N 330 230 330 330 {lab=tia_in}
N 650 230 710 230 {lab=tia_in}
N 710 230 710 330 {lab=tia_in}
N -300 330 -50 330 {lab=tia_in}
N -50 330 330 330 {lab=tia_in}
N 330 330 710 330 {lab=tia_in}
N -1400 -730 -1400 -750 {lab=stor}
N -1400 -670 -1400 -650 {lab=bot}
N -1460 -750 -1400 -750 {lab=stor}
N -1200 -730 -1200 -750 {lab=stor}
N -1200 -670 -1200 -650 {lab=bot}
N -1400 -750 -1200 -750 {lab=stor}
N -1400 -650 -1200 -650 {lab=bot}
N -1000 -730 -1000 -750 {lab=stor}
N -1000 -670 -1000 -650 {lab=bot}
N -1200 -750 -1000 -750 {lab=stor}
N -1200 -650 -1000 -650 {lab=bot}
N -800 -730 -800 -750 {lab=stor}
N -800 -670 -800 -650 {lab=bot}
N -1000 -750 -800 -750 {lab=stor}
N -1000 -650 -800 -650 {lab=bot}
N -600 -730 -600 -750 {lab=stor}
N -600 -670 -600 -650 {lab=bot}
N -800 -750 -600 -750 {lab=stor}
N -800 -650 -600 -650 {lab=bot}
N -600 -650 -540 -650 {lab=bot}
N -1460 -750 -1460 -550 {lab=stor}
N -540 -650 -540 -450 {lab=bot}
N -1400 -530 -1400 -550 {lab=stor}
N -1400 -470 -1400 -450 {lab=bot}
N -1460 -550 -1400 -550 {lab=stor}
N -1200 -530 -1200 -550 {lab=stor}
N -1200 -470 -1200 -450 {lab=bot}
N -1400 -550 -1200 -550 {lab=stor}
N -1400 -450 -1200 -450 {lab=bot}
N -1000 -530 -1000 -550 {lab=stor}
N -1000 -470 -1000 -450 {lab=bot}
N -1200 -550 -1000 -550 {lab=stor}
N -1200 -450 -1000 -450 {lab=bot}
N -800 -530 -800 -550 {lab=stor}
N -800 -470 -800 -450 {lab=bot}
N -1000 -550 -800 -550 {lab=stor}
N -1000 -450 -800 -450 {lab=bot}
N -600 -530 -600 -550 {lab=stor}
N -600 -470 -600 -450 {lab=bot}
N -800 -550 -600 -550 {lab=stor}
N -800 -450 -600 -450 {lab=bot}
N -600 -450 -540 -450 {lab=bot}
N -1460 -550 -1460 -350 {lab=stor}
N -540 -450 -540 -250 {lab=bot}
N -1400 -330 -1400 -350 {lab=stor}
N -1400 -270 -1400 -250 {lab=bot}
N -1460 -350 -1400 -350 {lab=stor}
N -1200 -330 -1200 -350 {lab=stor}
N -1200 -270 -1200 -250 {lab=bot}
N -1400 -350 -1200 -350 {lab=stor}
N -1400 -250 -1200 -250 {lab=bot}
N -1000 -330 -1000 -350 {lab=stor}
N -1000 -270 -1000 -250 {lab=bot}
N -1200 -350 -1000 -350 {lab=stor}
N -1200 -250 -1000 -250 {lab=bot}
N -800 -330 -800 -350 {lab=stor}
N -800 -270 -800 -250 {lab=bot}
N -1000 -350 -800 -350 {lab=stor}
N -1000 -250 -800 -250 {lab=bot}
N -600 -330 -600 -350 {lab=stor}
N -600 -270 -600 -250 {lab=bot}
N -800 -350 -600 -350 {lab=stor}
N -800 -250 -600 -250 {lab=bot}
N -600 -250 -540 -250 {lab=bot}
N -1460 -350 -1460 -150 {lab=stor}
N -540 -250 -540 -50 {lab=bot}
N -1400 -130 -1400 -150 {lab=stor}
N -1400 -70 -1400 -50 {lab=bot}
N -1460 -150 -1400 -150 {lab=stor}
N -1200 -130 -1200 -150 {lab=stor}
N -1200 -70 -1200 -50 {lab=bot}
N -1400 -150 -1200 -150 {lab=stor}
N -1400 -50 -1200 -50 {lab=bot}
N -1000 -130 -1000 -150 {lab=stor}
N -1000 -70 -1000 -50 {lab=bot}
N -1200 -150 -1000 -150 {lab=stor}
N -1200 -50 -1000 -50 {lab=bot}
N -800 -130 -800 -150 {lab=stor}
N -800 -70 -800 -50 {lab=bot}
N -1000 -150 -800 -150 {lab=stor}
N -1000 -50 -800 -50 {lab=bot}
N -600 -130 -600 -150 {lab=stor}
N -600 -70 -600 -50 {lab=bot}
N -800 -150 -600 -150 {lab=stor}
N -800 -50 -600 -50 {lab=bot}
N -600 -50 -540 -50 {lab=bot}
N -1460 -150 -1460 50 {lab=stor}
N -540 -50 -540 150 {lab=bot}
N -1400 70 -1400 50 {lab=stor}
N -1400 130 -1400 150 {lab=bot}
N -1460 50 -1400 50 {lab=stor}
N -1200 70 -1200 50 {lab=stor}
N -1200 130 -1200 150 {lab=bot}
N -1400 50 -1200 50 {lab=stor}
N -1400 150 -1200 150 {lab=bot}
N -1000 70 -1000 50 {lab=stor}
N -1000 130 -1000 150 {lab=bot}
N -1200 50 -1000 50 {lab=stor}
N -1200 150 -1000 150 {lab=bot}
N -800 70 -800 50 {lab=stor}
N -800 130 -800 150 {lab=bot}
N -1000 50 -800 50 {lab=stor}
N -1000 150 -800 150 {lab=bot}
N -600 70 -600 50 {lab=stor}
N -600 130 -600 150 {lab=bot}
N -800 50 -600 50 {lab=stor}
N -800 150 -600 150 {lab=bot}
N -600 150 -540 150 {lab=bot}
N -1460 50 -1460 250 {lab=stor}
N -540 150 -540 350 {lab=bot}
N -1400 270 -1400 250 {lab=stor}
N -1400 330 -1400 350 {lab=bot}
N -1460 250 -1400 250 {lab=stor}
N -1200 270 -1200 250 {lab=stor}
N -1200 330 -1200 350 {lab=bot}
N -1400 250 -1200 250 {lab=stor}
N -1400 350 -1200 350 {lab=bot}
N -1000 270 -1000 250 {lab=stor}
N -1000 330 -1000 350 {lab=bot}
N -1200 250 -1000 250 {lab=stor}
N -1200 350 -1000 350 {lab=bot}
N -800 270 -800 250 {lab=stor}
N -800 330 -800 350 {lab=bot}
N -1000 250 -800 250 {lab=stor}
N -1000 350 -800 350 {lab=bot}
N -600 270 -600 250 {lab=stor}
N -600 330 -600 350 {lab=bot}
N -800 250 -600 250 {lab=stor}
N -800 350 -600 350 {lab=bot}
N -600 350 -540 350 {lab=bot}
N -1460 250 -1460 450 {lab=stor}
N -540 350 -540 550 {lab=bot}
N -1400 470 -1400 450 {lab=stor}
N -1400 530 -1400 550 {lab=bot}
N -1460 450 -1400 450 {lab=stor}
N -1200 470 -1200 450 {lab=stor}
N -1200 530 -1200 550 {lab=bot}
N -1400 450 -1200 450 {lab=stor}
N -1400 550 -1200 550 {lab=bot}
N -1000 470 -1000 450 {lab=stor}
N -1000 530 -1000 550 {lab=bot}
N -1200 450 -1000 450 {lab=stor}
N -1200 550 -1000 550 {lab=bot}
N -800 470 -800 450 {lab=stor}
N -800 530 -800 550 {lab=bot}
N -1000 450 -800 450 {lab=stor}
N -1000 550 -800 550 {lab=bot}
N -600 470 -600 450 {lab=stor}
N -600 530 -600 550 {lab=bot}
N -800 450 -600 450 {lab=stor}
N -800 550 -600 550 {lab=bot}
N -600 550 -540 550 {lab=bot}
N -1460 450 -1460 650 {lab=stor}
N -540 550 -540 750 {lab=bot}
N -1400 670 -1400 650 {lab=stor}
N -1400 730 -1400 750 {lab=bot}
N -1460 650 -1400 650 {lab=stor}
N -1200 670 -1200 650 {lab=stor}
N -1200 730 -1200 750 {lab=bot}
N -1400 650 -1200 650 {lab=stor}
N -1400 750 -1200 750 {lab=bot}
N -1000 670 -1000 650 {lab=stor}
N -1000 730 -1000 750 {lab=bot}
N -1200 650 -1000 650 {lab=stor}
N -1200 750 -1000 750 {lab=bot}
N -800 670 -800 650 {lab=stor}
N -800 730 -800 750 {lab=bot}
N -1000 650 -800 650 {lab=stor}
N -1000 750 -800 750 {lab=bot}
N -600 670 -600 650 {lab=stor}
N -600 730 -600 750 {lab=bot}
N -800 650 -600 650 {lab=stor}
N -800 750 -600 750 {lab=bot}
N -600 750 -540 750 {lab=bot}
N -1460 650 -1460 850 {lab=stor}
N -540 750 -540 950 {lab=bot}
N -1400 870 -1400 850 {lab=stor}
N -1400 930 -1400 950 {lab=bot}
N -1460 850 -1400 850 {lab=stor}
N -1200 870 -1200 850 {lab=stor}
N -1200 930 -1200 950 {lab=bot}
N -1400 850 -1200 850 {lab=stor}
N -1400 950 -1200 950 {lab=bot}
N -1000 870 -1000 850 {lab=stor}
N -1000 930 -1000 950 {lab=bot}
N -1200 850 -1000 850 {lab=stor}
N -1200 950 -1000 950 {lab=bot}
N -800 870 -800 850 {lab=stor}
N -800 930 -800 950 {lab=bot}
N -1000 850 -800 850 {lab=stor}
N -1000 950 -800 950 {lab=bot}
N -600 870 -600 850 {lab=stor}
N -600 930 -600 950 {lab=bot}
N -800 850 -600 850 {lab=stor}
N -800 950 -600 950 {lab=bot}
N -600 950 -540 950 {lab=bot}
N -1460 850 -1460 1050 {lab=stor}
N -540 950 -540 1150 {lab=bot}
N -1400 1070 -1400 1050 {lab=stor}
N -1400 1130 -1400 1150 {lab=bot}
N -1460 1050 -1400 1050 {lab=stor}
N -1200 1070 -1200 1050 {lab=stor}
N -1200 1130 -1200 1150 {lab=bot}
N -1400 1050 -1200 1050 {lab=stor}
N -1400 1150 -1200 1150 {lab=bot}
N -1000 1070 -1000 1050 {lab=stor}
N -1000 1130 -1000 1150 {lab=bot}
N -1200 1050 -1000 1050 {lab=stor}
N -1200 1150 -1000 1150 {lab=bot}
N -800 1070 -800 1050 {lab=stor}
N -800 1130 -800 1150 {lab=bot}
N -1000 1050 -800 1050 {lab=stor}
N -1000 1150 -800 1150 {lab=bot}
N -600 1070 -600 1050 {lab=stor}
N -600 1130 -600 1150 {lab=bot}
N -800 1050 -600 1050 {lab=stor}
N -800 1150 -600 1150 {lab=bot}
N -600 1150 -540 1150 {lab=bot}
N -600 -750 -90 -750 {lab=stor}
N -540 150 -90 150 {lab=bot}
