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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=C1 model=cap_mim_m3_1 W=4.31 L=4.31 MF=50 spiceprefix=X}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l1 lab=stor}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l2 lab=bot}
T {50 storage units of 40 fF, 2.00 pF, top plate on stor} 340 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C2 model=cap_mim_m3_1 W=4.02 L=4.02 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l3 lab=dose}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l4 lab=vcm}
T {dosing unit, drawn smaller than 40 fF by the switch parasitics on dose, 4.02 um to match the six out gates on stor} 340 -510 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -300 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l5 lab=stor}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l6 lab=vss}
T {wire estimate on stor} 340 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -150 0 0 {name=C4 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -180 0 1 {name=l7 lab=dose}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l8 lab=vss}
T {wire estimate on dose, short route to the dosing unit} 340 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 0 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l9 lab=bot}
C {devices/lab_pin.sym} 300 30 0 1 {name=l10 lab=vss}
T {wire estimate on bot} 340 -10 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 -700 0 0 {name=xin1}
C {devices/lab_pin.sym} 990 -730 0 1 {name=l11 lab=bot}
C {devices/lab_pin.sym} 990 -710 0 1 {name=l12 lab=tia_in}
C {devices/lab_pin.sym} 810 -730 0 0 {name=l13 lab=ph_in}
C {devices/lab_pin.sym} 810 -710 0 0 {name=l14 lab=ph_in_b}
C {devices/lab_pin.sym} 990 -690 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 990 -670 0 1 {name=l16 lab=vss}
T {joins bot to the TIA input, three gates so bot settles near vcm at 1.62 V and -20 C} 830 -800 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 -450 0 0 {name=xin2}
C {devices/lab_pin.sym} 990 -480 0 1 {name=l17 lab=bot}
C {devices/lab_pin.sym} 990 -460 0 1 {name=l18 lab=tia_in}
C {devices/lab_pin.sym} 810 -480 0 0 {name=l19 lab=ph_in}
C {devices/lab_pin.sym} 810 -460 0 0 {name=l20 lab=ph_in_b}
C {devices/lab_pin.sym} 990 -440 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 990 -420 0 1 {name=l22 lab=vss}
T {second of in} 830 -550 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 -200 0 0 {name=xin3}
C {devices/lab_pin.sym} 990 -230 0 1 {name=l23 lab=bot}
C {devices/lab_pin.sym} 990 -210 0 1 {name=l24 lab=tia_in}
C {devices/lab_pin.sym} 810 -230 0 0 {name=l25 lab=ph_in}
C {devices/lab_pin.sym} 810 -210 0 0 {name=l26 lab=ph_in_b}
C {devices/lab_pin.sym} 990 -190 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 990 -170 0 1 {name=l28 lab=vss}
T {third of in} 830 -300 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 50 0 0 {name=xout1}
C {devices/lab_pin.sym} 990 20 0 1 {name=l29 lab=stor}
C {devices/lab_pin.sym} 990 40 0 1 {name=l30 lab=tia_out}
C {devices/lab_pin.sym} 810 20 0 0 {name=l31 lab=ph_out}
C {devices/lab_pin.sym} 810 40 0 0 {name=l32 lab=ph_out_b}
C {devices/lab_pin.sym} 990 60 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 990 80 0 1 {name=l34 lab=vss}
T {joins stor to the TIA output, six gates, since near 0.9 V at 1.62 V and -20 C both devices barely conduct and two gates left stor 3 mV short of the TIA at 5 uS} 830 -50 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 300 0 0 {name=xout2}
C {devices/lab_pin.sym} 990 270 0 1 {name=l35 lab=stor}
C {devices/lab_pin.sym} 990 290 0 1 {name=l36 lab=tia_out}
C {devices/lab_pin.sym} 810 270 0 0 {name=l37 lab=ph_out}
C {devices/lab_pin.sym} 810 290 0 0 {name=l38 lab=ph_out_b}
C {devices/lab_pin.sym} 990 310 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 990 330 0 1 {name=l40 lab=vss}
T {second of out} 830 200 0 0 0.2 0.2 {}
C {sas_tgate.sym} 1400 -700 0 0 {name=xref1}
C {devices/lab_pin.sym} 1490 -730 0 1 {name=l41 lab=bot}
C {devices/lab_pin.sym} 1490 -710 0 1 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 1310 -730 0 0 {name=l43 lab=ph_ref}
C {devices/lab_pin.sym} 1310 -710 0 0 {name=l44 lab=ph_ref_b}
C {devices/lab_pin.sym} 1490 -690 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1490 -670 0 1 {name=l46 lab=vss}
T {holds bot on vcm, three gates like in} 1330 -800 0 0 0.2 0.2 {}
C {sas_tgate.sym} 1400 -450 0 0 {name=xref2}
C {devices/lab_pin.sym} 1490 -480 0 1 {name=l47 lab=bot}
C {devices/lab_pin.sym} 1490 -460 0 1 {name=l48 lab=vcm}
C {devices/lab_pin.sym} 1310 -480 0 0 {name=l49 lab=ph_ref}
C {devices/lab_pin.sym} 1310 -460 0 0 {name=l50 lab=ph_ref_b}
C {devices/lab_pin.sym} 1490 -440 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1490 -420 0 1 {name=l52 lab=vss}
T {second of ref} 1330 -550 0 0 0.2 0.2 {}
C {sas_tgate.sym} 1400 -200 0 0 {name=xref3}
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
T {shares stor with the dosing unit} 1330 -50 0 0 0.2 0.2 {}
C {sas_tgate.sym} 1400 300 0 0 {name=xempty}
C {devices/lab_pin.sym} 1490 270 0 1 {name=l65 lab=dose}
C {devices/lab_pin.sym} 1490 290 0 1 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 1310 270 0 0 {name=l67 lab=ph_empty}
C {devices/lab_pin.sym} 1310 290 0 0 {name=l68 lab=ph_empty_b}
C {devices/lab_pin.sym} 1490 310 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1490 330 0 1 {name=l70 lab=vss}
T {empties the dosing unit to vcm} 1330 200 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 550 0 0 {name=xout3}
C {devices/lab_pin.sym} 990 520 0 1 {name=l71 lab=stor}
C {devices/lab_pin.sym} 990 540 0 1 {name=l72 lab=tia_out}
C {devices/lab_pin.sym} 810 520 0 0 {name=l73 lab=ph_out}
C {devices/lab_pin.sym} 810 540 0 0 {name=l74 lab=ph_out_b}
C {devices/lab_pin.sym} 990 560 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 990 580 0 1 {name=l76 lab=vss}
T {third of out} 830 450 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 800 0 0 {name=xout4}
C {devices/lab_pin.sym} 990 770 0 1 {name=l77 lab=stor}
C {devices/lab_pin.sym} 990 790 0 1 {name=l78 lab=tia_out}
C {devices/lab_pin.sym} 810 770 0 0 {name=l79 lab=ph_out}
C {devices/lab_pin.sym} 810 790 0 0 {name=l80 lab=ph_out_b}
C {devices/lab_pin.sym} 990 810 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 990 830 0 1 {name=l82 lab=vss}
T {fourth of out} 830 700 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 1050 0 0 {name=xout5}
C {devices/lab_pin.sym} 990 1020 0 1 {name=l83 lab=stor}
C {devices/lab_pin.sym} 990 1040 0 1 {name=l84 lab=tia_out}
C {devices/lab_pin.sym} 810 1020 0 0 {name=l85 lab=ph_out}
C {devices/lab_pin.sym} 810 1040 0 0 {name=l86 lab=ph_out_b}
C {devices/lab_pin.sym} 990 1060 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 990 1080 0 1 {name=l88 lab=vss}
T {fifth of out} 830 950 0 0 0.2 0.2 {}
C {sas_tgate.sym} 900 1300 0 0 {name=xout6}
C {devices/lab_pin.sym} 990 1270 0 1 {name=l89 lab=stor}
C {devices/lab_pin.sym} 990 1290 0 1 {name=l90 lab=tia_out}
C {devices/lab_pin.sym} 810 1270 0 0 {name=l91 lab=ph_out}
C {devices/lab_pin.sym} 810 1290 0 0 {name=l92 lab=ph_out_b}
C {devices/lab_pin.sym} 990 1310 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 990 1330 0 1 {name=l94 lab=vss}
T {sixth of out} 830 1200 0 0 0.2 0.2 {}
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
T {takes back the n-channel charge that the six out gates leave on stor as they open. The preamplifier input keeps part of it once ref closes, 0.3 mV at 5 uS and ff_hot without this device.} 1460 580 0 0 0.2 0.2 {}
