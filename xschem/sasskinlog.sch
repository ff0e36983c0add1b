v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel top: amplifier, core and the switch drivers} 100 -640 0 0 0.4 0.4 {}
T {Each phase from the logic drives the NMOS gate through a buffer and the PMOS gate through an inverter} 100 -595 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1000 -660 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 1000 -630 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 980 -400 0 0 {name=p3 lab=elec}
C {devices/ipin.sym} 540 -420 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 560 100 0 0 {name=p5 lab=vth}
C {devices/ipin.sym} 540 -440 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} 140 -270 0 0 {name=p7 lab=ph_in}
C {devices/ipin.sym} 140 -150 0 0 {name=p8 lab=ph_out}
C {devices/ipin.sym} 140 -30 0 0 {name=p9 lab=ph_ref}
C {devices/ipin.sym} 140 90 0 0 {name=p10 lab=ph_share}
C {devices/ipin.sym} 140 210 0 0 {name=p11 lab=ph_empty}
C {devices/ipin.sym} 140 300 0 0 {name=p12 lab=strobe}
C {devices/opin.sym} 900 -20 0 0 {name=p13 lab=cmp}
C {sas_tia.sym} 700 -400 0 0 {name=xtia}
C {devices/lab_pin.sym} 790 -440 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 790 -420 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 790 -380 0 1 {name=l6 lab=tia_out}
C {devices/lab_pin.sym} 790 -360 0 1 {name=l7 lab=ibias_core}
C {sas_core.sym} 700 0 0 0 {name=xcore}
C {devices/lab_pin.sym} 610 120 0 0 {name=l20 lab=ibias_core}
C {devices/lab_pin.sym} 790 -120 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 790 -100 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 790 -80 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 790 -40 0 1 {name=l25 lab=tia_out}
C {sky130_stdcells/buf_2.sym} 300 -300 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 -300 0 0 {name=lw1 lab=in_n}
N 340 -300 500 -300 {lab=in_n}
N 500 -300 500 -120 {lab=in_n}
N 500 -120 610 -120 {lab=in_n}
C {sky130_stdcells/inv_2.sym} 300 -240 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 -240 0 0 {name=lw2 lab=in_p}
N 340 -240 490 -240 {lab=in_p}
N 490 -240 490 -100 {lab=in_p}
N 490 -100 610 -100 {lab=in_p}
C {sky130_stdcells/buf_2.sym} 300 -180 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 -180 0 0 {name=lw3 lab=out_n}
N 340 -180 480 -180 {lab=out_n}
N 480 -180 480 -80 {lab=out_n}
N 480 -80 610 -80 {lab=out_n}
C {sky130_stdcells/inv_2.sym} 300 -120 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 -120 0 0 {name=lw4 lab=out_p}
N 340 -120 470 -120 {lab=out_p}
N 470 -120 470 -60 {lab=out_p}
N 470 -60 610 -60 {lab=out_p}
C {sky130_stdcells/buf_2.sym} 300 -60 0 0 {name=xd5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 -60 0 0 {name=lw5 lab=ref_n}
N 340 -60 460 -60 {lab=ref_n}
N 460 -60 460 -40 {lab=ref_n}
N 460 -40 610 -40 {lab=ref_n}
C {sky130_stdcells/inv_2.sym} 300 0 0 0 {name=xd6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 0 0 0 {name=lw6 lab=ref_p}
N 340 0 450 0 {lab=ref_p}
N 450 0 450 -20 {lab=ref_p}
N 450 -20 610 -20 {lab=ref_p}
C {sky130_stdcells/buf_2.sym} 300 60 0 0 {name=xd7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 60 0 0 {name=lw7 lab=share_n}
N 340 60 460 60 {lab=share_n}
N 460 60 460 0 {lab=share_n}
N 460 0 610 0 {lab=share_n}
C {sky130_stdcells/inv_2.sym} 300 120 0 0 {name=xd8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 120 0 0 {name=lw8 lab=share_p}
N 340 120 470 120 {lab=share_p}
N 470 120 470 20 {lab=share_p}
N 470 20 610 20 {lab=share_p}
C {sky130_stdcells/buf_2.sym} 300 180 0 0 {name=xd9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 180 0 0 {name=lw9 lab=empty_n}
N 340 180 480 180 {lab=empty_n}
N 480 180 480 40 {lab=empty_n}
N 480 40 610 40 {lab=empty_n}
C {sky130_stdcells/inv_2.sym} 300 240 0 0 {name=xd10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 240 0 0 {name=lw10 lab=empty_p}
N 340 240 490 240 {lab=empty_p}
N 490 240 490 60 {lab=empty_p}
N 490 60 610 60 {lab=empty_p}
C {sky130_stdcells/buf_2.sym} 300 300 0 0 {name=xd11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_wire.sym} 420 300 0 0 {name=lw11 lab=strobe_d}
N 340 300 500 300 {lab=strobe_d}
N 500 300 500 80 {lab=strobe_d}
N 500 80 610 80 {lab=strobe_d}
T {buf_2 and inv_2: a 1 ns edge into the switch gates, about 10 fF each} 100 -560 0 0 0.25 0.25 {}
N 540 -440 610 -440 {lab=ibias}
N 540 -420 610 -420 {lab=vcm}
N 790 -400 920 -400 {lab=elec}
N 920 -400 980 -400 {lab=elec}
N 920 -400 920 -60 {lab=elec}
N 920 -60 790 -60 {lab=elec}
N 790 -20 900 -20 {lab=cmp}
N 560 100 610 100 {lab=vth}
N 140 -270 220 -270 {lab=ph_in}
N 220 -270 220 -300 {lab=ph_in}
N 220 -300 260 -300 {lab=ph_in}
N 220 -270 220 -240 {lab=ph_in}
N 220 -240 260 -240 {lab=ph_in}
N 140 -150 220 -150 {lab=ph_out}
N 220 -150 220 -180 {lab=ph_out}
N 220 -180 260 -180 {lab=ph_out}
N 220 -150 220 -120 {lab=ph_out}
N 220 -120 260 -120 {lab=ph_out}
N 140 -30 220 -30 {lab=ph_ref}
N 220 -30 220 -60 {lab=ph_ref}
N 220 -60 260 -60 {lab=ph_ref}
N 220 -30 220 0 {lab=ph_ref}
N 220 0 260 0 {lab=ph_ref}
N 140 90 220 90 {lab=ph_share}
N 220 90 220 60 {lab=ph_share}
N 220 60 260 60 {lab=ph_share}
N 220 90 220 120 {lab=ph_share}
N 220 120 260 120 {lab=ph_share}
N 140 210 220 210 {lab=ph_empty}
N 220 210 220 180 {lab=ph_empty}
N 220 180 260 180 {lab=ph_empty}
N 220 210 220 240 {lab=ph_empty}
N 220 240 260 240 {lab=ph_empty}
N 140 300 260 300 {lab=strobe}
