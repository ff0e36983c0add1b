v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -820 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} 40 -780 0 0 {name=p4 lab=tia_in}
C {devices/iopin.sym} 40 -740 0 0 {name=p5 lab=tia_out}
C {devices/iopin.sym} 40 -700 0 0 {name=p6 lab=stor}
C {devices/ipin.sym} 40 -660 0 0 {name=p7 lab=ph_in}
C {devices/ipin.sym} 40 -620 0 0 {name=p8 lab=ph_in_b}
C {devices/ipin.sym} 40 -580 0 0 {name=p9 lab=ph_out}
C {devices/ipin.sym} 40 -540 0 0 {name=p10 lab=ph_out_b}
C {devices/ipin.sym} 40 -500 0 0 {name=p11 lab=ph_ref}
C {devices/ipin.sym} 40 -460 0 0 {name=p12 lab=ph_ref_b}
C {devices/ipin.sym} 40 -420 0 0 {name=p13 lab=ph_share}
C {devices/ipin.sym} 40 -380 0 0 {name=p14 lab=ph_share_b}
C {devices/ipin.sym} 40 -340 0 0 {name=p15 lab=ph_empty}
C {devices/ipin.sym} 40 -300 0 0 {name=p16 lab=ph_empty_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2400 -700 0 0 {name=CS1 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2400 -730 0 1 {name=ls1a lab=stor}
C {devices/lab_pin.sym} -2400 -670 0 1 {name=ls1b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 -700 0 0 {name=CS2 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2200 -730 0 1 {name=ls2a lab=stor}
C {devices/lab_pin.sym} -2200 -670 0 1 {name=ls2b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 -700 0 0 {name=CS3 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2000 -730 0 1 {name=ls3a lab=stor}
C {devices/lab_pin.sym} -2000 -670 0 1 {name=ls3b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 -700 0 0 {name=CS4 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1800 -730 0 1 {name=ls4a lab=stor}
C {devices/lab_pin.sym} -1800 -670 0 1 {name=ls4b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -700 0 0 {name=CS5 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1600 -730 0 1 {name=ls5a lab=stor}
C {devices/lab_pin.sym} -1600 -670 0 1 {name=ls5b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -700 0 0 {name=CS6 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1400 -730 0 1 {name=ls6a lab=stor}
C {devices/lab_pin.sym} -1400 -670 0 1 {name=ls6b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -700 0 0 {name=CS7 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -730 0 1 {name=ls7a lab=stor}
C {devices/lab_pin.sym} -1200 -670 0 1 {name=ls7b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -700 0 0 {name=CS8 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -730 0 1 {name=ls8a lab=stor}
C {devices/lab_pin.sym} -1000 -670 0 1 {name=ls8b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -700 0 0 {name=CS9 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -730 0 1 {name=ls9a lab=stor}
C {devices/lab_pin.sym} -800 -670 0 1 {name=ls9b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -700 0 0 {name=CS10 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -730 0 1 {name=ls10a lab=stor}
C {devices/lab_pin.sym} -600 -670 0 1 {name=ls10b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2400 -500 0 0 {name=CS11 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2400 -530 0 1 {name=ls11a lab=stor}
C {devices/lab_pin.sym} -2400 -470 0 1 {name=ls11b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 -500 0 0 {name=CS12 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2200 -530 0 1 {name=ls12a lab=stor}
C {devices/lab_pin.sym} -2200 -470 0 1 {name=ls12b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 -500 0 0 {name=CS13 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2000 -530 0 1 {name=ls13a lab=stor}
C {devices/lab_pin.sym} -2000 -470 0 1 {name=ls13b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 -500 0 0 {name=CS14 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1800 -530 0 1 {name=ls14a lab=stor}
C {devices/lab_pin.sym} -1800 -470 0 1 {name=ls14b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -500 0 0 {name=CS15 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1600 -530 0 1 {name=ls15a lab=stor}
C {devices/lab_pin.sym} -1600 -470 0 1 {name=ls15b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -500 0 0 {name=CS16 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1400 -530 0 1 {name=ls16a lab=stor}
C {devices/lab_pin.sym} -1400 -470 0 1 {name=ls16b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -500 0 0 {name=CS17 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -530 0 1 {name=ls17a lab=stor}
C {devices/lab_pin.sym} -1200 -470 0 1 {name=ls17b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -500 0 0 {name=CS18 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -530 0 1 {name=ls18a lab=stor}
C {devices/lab_pin.sym} -1000 -470 0 1 {name=ls18b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -500 0 0 {name=CS19 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -530 0 1 {name=ls19a lab=stor}
C {devices/lab_pin.sym} -800 -470 0 1 {name=ls19b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -500 0 0 {name=CS20 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -530 0 1 {name=ls20a lab=stor}
C {devices/lab_pin.sym} -600 -470 0 1 {name=ls20b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2400 -300 0 0 {name=CS21 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2400 -330 0 1 {name=ls21a lab=stor}
C {devices/lab_pin.sym} -2400 -270 0 1 {name=ls21b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 -300 0 0 {name=CS22 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2200 -330 0 1 {name=ls22a lab=stor}
C {devices/lab_pin.sym} -2200 -270 0 1 {name=ls22b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 -300 0 0 {name=CS23 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2000 -330 0 1 {name=ls23a lab=stor}
C {devices/lab_pin.sym} -2000 -270 0 1 {name=ls23b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 -300 0 0 {name=CS24 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1800 -330 0 1 {name=ls24a lab=stor}
C {devices/lab_pin.sym} -1800 -270 0 1 {name=ls24b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -300 0 0 {name=CS25 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1600 -330 0 1 {name=ls25a lab=stor}
C {devices/lab_pin.sym} -1600 -270 0 1 {name=ls25b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -300 0 0 {name=CS26 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1400 -330 0 1 {name=ls26a lab=stor}
C {devices/lab_pin.sym} -1400 -270 0 1 {name=ls26b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -300 0 0 {name=CS27 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -330 0 1 {name=ls27a lab=stor}
C {devices/lab_pin.sym} -1200 -270 0 1 {name=ls27b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -300 0 0 {name=CS28 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -330 0 1 {name=ls28a lab=stor}
C {devices/lab_pin.sym} -1000 -270 0 1 {name=ls28b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -300 0 0 {name=CS29 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -330 0 1 {name=ls29a lab=stor}
C {devices/lab_pin.sym} -800 -270 0 1 {name=ls29b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -300 0 0 {name=CS30 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -330 0 1 {name=ls30a lab=stor}
C {devices/lab_pin.sym} -600 -270 0 1 {name=ls30b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2400 -100 0 0 {name=CS31 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2400 -130 0 1 {name=ls31a lab=stor}
C {devices/lab_pin.sym} -2400 -70 0 1 {name=ls31b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 -100 0 0 {name=CS32 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2200 -130 0 1 {name=ls32a lab=stor}
C {devices/lab_pin.sym} -2200 -70 0 1 {name=ls32b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 -100 0 0 {name=CS33 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2000 -130 0 1 {name=ls33a lab=stor}
C {devices/lab_pin.sym} -2000 -70 0 1 {name=ls33b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 -100 0 0 {name=CS34 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1800 -130 0 1 {name=ls34a lab=stor}
C {devices/lab_pin.sym} -1800 -70 0 1 {name=ls34b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 -100 0 0 {name=CS35 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1600 -130 0 1 {name=ls35a lab=stor}
C {devices/lab_pin.sym} -1600 -70 0 1 {name=ls35b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -100 0 0 {name=CS36 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1400 -130 0 1 {name=ls36a lab=stor}
C {devices/lab_pin.sym} -1400 -70 0 1 {name=ls36b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -100 0 0 {name=CS37 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -130 0 1 {name=ls37a lab=stor}
C {devices/lab_pin.sym} -1200 -70 0 1 {name=ls37b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -100 0 0 {name=CS38 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -130 0 1 {name=ls38a lab=stor}
C {devices/lab_pin.sym} -1000 -70 0 1 {name=ls38b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -100 0 0 {name=CS39 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -130 0 1 {name=ls39a lab=stor}
C {devices/lab_pin.sym} -800 -70 0 1 {name=ls39b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -100 0 0 {name=CS40 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -130 0 1 {name=ls40a lab=stor}
C {devices/lab_pin.sym} -600 -70 0 1 {name=ls40b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2400 100 0 0 {name=CS41 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2400 70 0 1 {name=ls41a lab=stor}
C {devices/lab_pin.sym} -2400 130 0 1 {name=ls41b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2200 100 0 0 {name=CS42 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2200 70 0 1 {name=ls42a lab=stor}
C {devices/lab_pin.sym} -2200 130 0 1 {name=ls42b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2000 100 0 0 {name=CS43 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2000 70 0 1 {name=ls43a lab=stor}
C {devices/lab_pin.sym} -2000 130 0 1 {name=ls43b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 100 0 0 {name=CS44 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1800 70 0 1 {name=ls44a lab=stor}
C {devices/lab_pin.sym} -1800 130 0 1 {name=ls44b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1600 100 0 0 {name=CS45 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1600 70 0 1 {name=ls45a lab=stor}
C {devices/lab_pin.sym} -1600 130 0 1 {name=ls45b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 100 0 0 {name=CS46 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1400 70 0 1 {name=ls46a lab=stor}
C {devices/lab_pin.sym} -1400 130 0 1 {name=ls46b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 100 0 0 {name=CS47 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 70 0 1 {name=ls47a lab=stor}
C {devices/lab_pin.sym} -1200 130 0 1 {name=ls47b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 100 0 0 {name=CS48 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 70 0 1 {name=ls48a lab=stor}
C {devices/lab_pin.sym} -1000 130 0 1 {name=ls48b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 100 0 0 {name=CS49 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 70 0 1 {name=ls49a lab=stor}
C {devices/lab_pin.sym} -800 130 0 1 {name=ls49b lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 100 0 0 {name=CS50 model=cap_mim_m3_1 W=4.31 L=4.31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 70 0 1 {name=ls50a lab=stor}
C {devices/lab_pin.sym} -600 130 0 1 {name=ls50b lab=bot}
T {50 storage units of 40 fF, 2.00 pF, top plate on stor. Each unit is its own instance so that a mismatch run draws each one.} -2400 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C2 model=cap_mim_m3_1 W=3.74 L=3.74 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l3 lab=dose}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l4 lab=vcm}
T {dosing unit, drawn smaller than 40 fF by the extracted wiring and switch junctions on dose, 3.74 um; the width of its tab in the layout places the extracted step between ss_cold and ff_hot} 340 -510 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 900 -700 0 0 {name=xin1}
C {devices/lab_pin.sym} 990 -730 0 1 {name=l11 lab=bot}
C {devices/lab_pin.sym} 990 -710 0 1 {name=l12 lab=tia_in}
C {devices/lab_pin.sym} 810 -730 0 0 {name=l13 lab=ph_in}
C {devices/lab_pin.sym} 810 -710 0 0 {name=l14 lab=ph_in_b}
C {devices/lab_pin.sym} 990 -690 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 990 -670 0 1 {name=l16 lab=vss}
T {joins bot to the TIA input, three low-threshold gates, 3.2 kOhm together at vcm at ss_cold} 830 -800 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 900 -450 0 0 {name=xin2}
C {devices/lab_pin.sym} 990 -480 0 1 {name=l17 lab=bot}
C {devices/lab_pin.sym} 990 -460 0 1 {name=l18 lab=tia_in}
C {devices/lab_pin.sym} 810 -480 0 0 {name=l19 lab=ph_in}
C {devices/lab_pin.sym} 810 -460 0 0 {name=l20 lab=ph_in_b}
C {devices/lab_pin.sym} 990 -440 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 990 -420 0 1 {name=l22 lab=vss}
T {second of in} 830 -550 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 900 -200 0 0 {name=xin3}
C {devices/lab_pin.sym} 990 -230 0 1 {name=l23 lab=bot}
C {devices/lab_pin.sym} 990 -210 0 1 {name=l24 lab=tia_in}
C {devices/lab_pin.sym} 810 -230 0 0 {name=l25 lab=ph_in}
C {devices/lab_pin.sym} 810 -210 0 0 {name=l26 lab=ph_in_b}
C {devices/lab_pin.sym} 990 -190 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 990 -170 0 1 {name=l28 lab=vss}
T {third of in} 830 -300 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 900 50 0 0 {name=xout1}
C {devices/lab_pin.sym} 990 20 0 1 {name=l29 lab=stor}
C {devices/lab_pin.sym} 990 40 0 1 {name=l30 lab=tia_out}
C {devices/lab_pin.sym} 810 20 0 0 {name=l31 lab=ph_out}
C {devices/lab_pin.sym} 810 40 0 0 {name=l32 lab=ph_out_b}
C {devices/lab_pin.sym} 990 60 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 990 80 0 1 {name=l34 lab=vss}
T {joins stor to the TIA output, three low-threshold gates, 3.5 kOhm together at worst over 0.85 to 1.41 V at ss_cold. Six standard gates read 37 kOhm near 1.0 V there.} 830 -50 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 900 300 0 0 {name=xout2}
C {devices/lab_pin.sym} 990 270 0 1 {name=l35 lab=stor}
C {devices/lab_pin.sym} 990 290 0 1 {name=l36 lab=tia_out}
C {devices/lab_pin.sym} 810 270 0 0 {name=l37 lab=ph_out}
C {devices/lab_pin.sym} 810 290 0 0 {name=l38 lab=ph_out_b}
C {devices/lab_pin.sym} 990 310 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 990 330 0 1 {name=l40 lab=vss}
T {second of out} 830 200 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 1400 -700 0 0 {name=xref1}
C {devices/lab_pin.sym} 1490 -730 0 1 {name=l41 lab=bot}
C {devices/lab_pin.sym} 1490 -710 0 1 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 1310 -730 0 0 {name=l43 lab=ph_ref}
C {devices/lab_pin.sym} 1310 -710 0 0 {name=l44 lab=ph_ref_b}
C {devices/lab_pin.sym} 1490 -690 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1490 -670 0 1 {name=l46 lab=vss}
T {holds bot on vcm, three gates like in} 1330 -800 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 1400 -450 0 0 {name=xref2}
C {devices/lab_pin.sym} 1490 -480 0 1 {name=l47 lab=bot}
C {devices/lab_pin.sym} 1490 -460 0 1 {name=l48 lab=vcm}
C {devices/lab_pin.sym} 1310 -480 0 0 {name=l49 lab=ph_ref}
C {devices/lab_pin.sym} 1310 -460 0 0 {name=l50 lab=ph_ref_b}
C {devices/lab_pin.sym} 1490 -440 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1490 -420 0 1 {name=l52 lab=vss}
T {second of ref} 1330 -550 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 1400 -200 0 0 {name=xref3}
C {devices/lab_pin.sym} 1490 -230 0 1 {name=l53 lab=bot}
C {devices/lab_pin.sym} 1490 -210 0 1 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 1310 -230 0 0 {name=l55 lab=ph_ref}
C {devices/lab_pin.sym} 1310 -210 0 0 {name=l56 lab=ph_ref_b}
C {devices/lab_pin.sym} 1490 -190 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1490 -170 0 1 {name=l58 lab=vss}
T {third of ref} 1330 -300 0 0 0.2 0.2 {}
C {sas_tgate.sym} 1400 50 0 0 {name=xshare}
C {devices/lab_pin.sym} 1490 20 0 1 {name=l59 lab=stor}
C {devices/lab_pin.sym} 1490 40 0 1 {name=l60 lab=dose}
C {devices/lab_pin.sym} 1310 20 0 0 {name=l61 lab=ph_share}
C {devices/lab_pin.sym} 1310 40 0 0 {name=l62 lab=ph_share_b}
C {devices/lab_pin.sym} 1490 60 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1490 80 0 1 {name=l64 lab=vss}
T {shares stor with the dosing unit. A standard gate, 222 kOhm at worst at ss_cold, still settles the 40 fF unit in 9 ns. A low-threshold gate would add channel charge and junction capacitance on dose, where 1 fF moves the step by 2.3%.} 1330 -50 0 0 0.2 0.2 {}
C {sas_tgate.sym} 1400 300 0 0 {name=xempty}
C {devices/lab_pin.sym} 1490 270 0 1 {name=l65 lab=dose}
C {devices/lab_pin.sym} 1490 290 0 1 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 1310 270 0 0 {name=l67 lab=ph_empty}
C {devices/lab_pin.sym} 1310 290 0 0 {name=l68 lab=ph_empty_b}
C {devices/lab_pin.sym} 1490 310 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1490 330 0 1 {name=l70 lab=vss}
T {empties the dosing unit to vcm, a standard gate for the same reason as share (88 kOhm at ss_cold, 3.5 ns on 40 fF)} 1330 200 0 0 0.2 0.2 {}
C {sas_tgate_lvt.sym} 900 550 0 0 {name=xout3}
C {devices/lab_pin.sym} 990 520 0 1 {name=l71 lab=stor}
C {devices/lab_pin.sym} 990 540 0 1 {name=l72 lab=tia_out}
C {devices/lab_pin.sym} 810 520 0 0 {name=l73 lab=ph_out}
C {devices/lab_pin.sym} 810 540 0 0 {name=l74 lab=ph_out_b}
C {devices/lab_pin.sym} 990 560 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 990 580 0 1 {name=l76 lab=vss}
T {third of out} 830 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=M1
L=0.15
W=0.42
nf=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l95 lab=stor}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l96 lab=stor}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l97 lab=ph_out_b}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l98 lab=vss}
T {takes back the n-channel charge that the out gates leave on stor as they open. The preamplifier input keeps part of it once ref closes, 0.3 mV at 5 uS and ff_hot without this device, a figure from the earlier six standard out gates.} 1460 580 0 0 0.2 0.2 {}
