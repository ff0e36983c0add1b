v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel top: amplifier, core and the switch drivers} 0 -900 0 0 0.4 0.4 {}
T {Each phase from the logic drives the NMOS gate through a buffer and the PMOS gate through an inverter} 0 -860 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=elec}
C {devices/ipin.sym} 40 -710 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 40 -680 0 0 {name=p5 lab=vth}
C {devices/ipin.sym} 40 -650 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} 40 -620 0 0 {name=p7 lab=ph_in}
C {devices/ipin.sym} 40 -590 0 0 {name=p8 lab=ph_out}
C {devices/ipin.sym} 40 -560 0 0 {name=p9 lab=ph_ref}
C {devices/ipin.sym} 40 -530 0 0 {name=p10 lab=ph_share}
C {devices/ipin.sym} 40 -500 0 0 {name=p11 lab=ph_empty}
C {devices/ipin.sym} 40 -470 0 0 {name=p12 lab=strobe}
C {devices/opin.sym} 40 -440 0 0 {name=p13 lab=cmp}
C {sas_tia.sym} 700 -700 0 0 {name=xtia}
C {devices/lab_pin.sym} 610 -740 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 610 -720 0 0 {name=l2 lab=vcm}
C {devices/lab_pin.sym} 790 -740 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 790 -720 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 790 -700 0 1 {name=l5 lab=elec}
C {devices/lab_pin.sym} 790 -680 0 1 {name=l6 lab=tia_out}
C {devices/lab_pin.sym} 790 -660 0 1 {name=l7 lab=ibias_core}
C {sas_core.sym} 700 -300 0 0 {name=xcore}
C {devices/lab_pin.sym} 610 -420 0 0 {name=l8 lab=in_n}
C {devices/lab_pin.sym} 610 -400 0 0 {name=l9 lab=in_p}
C {devices/lab_pin.sym} 610 -380 0 0 {name=l10 lab=out_n}
C {devices/lab_pin.sym} 610 -360 0 0 {name=l11 lab=out_p}
C {devices/lab_pin.sym} 610 -340 0 0 {name=l12 lab=ref_n}
C {devices/lab_pin.sym} 610 -320 0 0 {name=l13 lab=ref_p}
C {devices/lab_pin.sym} 610 -300 0 0 {name=l14 lab=share_n}
C {devices/lab_pin.sym} 610 -280 0 0 {name=l15 lab=share_p}
C {devices/lab_pin.sym} 610 -260 0 0 {name=l16 lab=empty_n}
C {devices/lab_pin.sym} 610 -240 0 0 {name=l17 lab=empty_p}
C {devices/lab_pin.sym} 610 -220 0 0 {name=l18 lab=strobe_d}
C {devices/lab_pin.sym} 610 -200 0 0 {name=l19 lab=vth}
C {devices/lab_pin.sym} 610 -180 0 0 {name=l20 lab=ibias_core}
C {devices/lab_pin.sym} 790 -420 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 790 -400 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 790 -380 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 790 -360 0 1 {name=l24 lab=elec}
C {devices/lab_pin.sym} 790 -340 0 1 {name=l25 lab=tia_out}
C {devices/lab_pin.sym} 790 -320 0 1 {name=l26 lab=cmp}
C {sky130_stdcells/buf_2.sym} 1100 -740 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -740 0 0 {name=l27 lab=ph_in}
C {devices/lab_pin.sym} 1140 -740 0 1 {name=l28 lab=in_n}
C {sky130_stdcells/inv_2.sym} 1100 -680 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -680 0 0 {name=l29 lab=ph_in}
C {devices/lab_pin.sym} 1140 -680 0 1 {name=l30 lab=in_p}
C {sky130_stdcells/buf_2.sym} 1100 -620 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -620 0 0 {name=l31 lab=ph_out}
C {devices/lab_pin.sym} 1140 -620 0 1 {name=l32 lab=out_n}
C {sky130_stdcells/inv_2.sym} 1100 -560 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l33 lab=ph_out}
C {devices/lab_pin.sym} 1140 -560 0 1 {name=l34 lab=out_p}
C {sky130_stdcells/buf_2.sym} 1100 -500 0 0 {name=xd5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -500 0 0 {name=l35 lab=ph_ref}
C {devices/lab_pin.sym} 1140 -500 0 1 {name=l36 lab=ref_n}
C {sky130_stdcells/inv_2.sym} 1100 -440 0 0 {name=xd6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -440 0 0 {name=l37 lab=ph_ref}
C {devices/lab_pin.sym} 1140 -440 0 1 {name=l38 lab=ref_p}
C {sky130_stdcells/buf_2.sym} 1100 -380 0 0 {name=xd7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -380 0 0 {name=l39 lab=ph_share}
C {devices/lab_pin.sym} 1140 -380 0 1 {name=l40 lab=share_n}
C {sky130_stdcells/inv_2.sym} 1100 -320 0 0 {name=xd8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l41 lab=ph_share}
C {devices/lab_pin.sym} 1140 -320 0 1 {name=l42 lab=share_p}
C {sky130_stdcells/buf_2.sym} 1100 -260 0 0 {name=xd9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -260 0 0 {name=l43 lab=ph_empty}
C {devices/lab_pin.sym} 1140 -260 0 1 {name=l44 lab=empty_n}
C {sky130_stdcells/inv_2.sym} 1100 -200 0 0 {name=xd10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l45 lab=ph_empty}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l46 lab=empty_p}
C {sky130_stdcells/buf_2.sym} 1100 -140 0 0 {name=xd11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l47 lab=strobe}
C {devices/lab_pin.sym} 1140 -140 0 1 {name=l48 lab=strobe_d}
T {buf_2 and inv_2: a 1 ns edge into the switch gates, about 10 fF each} 1200 -120 0 0 0.25 0.25 {}
