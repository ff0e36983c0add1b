v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70.0 -140.0 70.0 140.0 {}
L 4 70.0 -120.0 90.0 -120.0 {}
B 5 87.5 -122.5 92.5 -117.5 {name=vdd dir=inout}
T {vdd} 66.0 -126.0 0 1 0.2 0.2 {}
L 4 70.0 -100.0 90.0 -100.0 {}
B 5 87.5 -102.5 92.5 -97.5 {name=vss dir=inout}
T {vss} 66.0 -106.0 0 1 0.2 0.2 {}
L 4 -90.0 120.0 -70.0 120.0 {}
B 5 -92.5 117.5 -87.5 122.5 {name=ibias dir=in}
T {ibias} -66.0 114.0 0 0 0.2 0.2 {}
L 4 70.0 -80.0 90.0 -80.0 {}
B 5 87.5 -82.5 92.5 -77.5 {name=vcm dir=inout}
T {vcm} 66.0 -86.0 0 1 0.2 0.2 {}
L 4 -90.0 100.0 -70.0 100.0 {}
B 5 -92.5 97.5 -87.5 102.5 {name=vth dir=in}
T {vth} -66.0 94.0 0 0 0.2 0.2 {}
L 4 70.0 -60.0 90.0 -60.0 {}
B 5 87.5 -62.5 92.5 -57.5 {name=tia_in dir=inout}
T {tia_in} 66.0 -66.0 0 1 0.2 0.2 {}
L 4 70.0 -40.0 90.0 -40.0 {}
B 5 87.5 -42.5 92.5 -37.5 {name=tia_out dir=inout}
T {tia_out} 66.0 -46.0 0 1 0.2 0.2 {}
L 4 -90.0 -120.0 -70.0 -120.0 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=ph_in dir=in}
T {ph_in} -66.0 -126.0 0 0 0.2 0.2 {}
L 4 -90.0 -100.0 -70.0 -100.0 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=ph_in_b dir=in}
T {ph_in_b} -66.0 -106.0 0 0 0.2 0.2 {}
L 4 -90.0 -80.0 -70.0 -80.0 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=ph_out dir=in}
T {ph_out} -66.0 -86.0 0 0 0.2 0.2 {}
L 4 -90.0 -60.0 -70.0 -60.0 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=ph_out_b dir=in}
T {ph_out_b} -66.0 -66.0 0 0 0.2 0.2 {}
L 4 -90.0 -40.0 -70.0 -40.0 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=ph_ref dir=in}
T {ph_ref} -66.0 -46.0 0 0 0.2 0.2 {}
L 4 -90.0 -20.0 -70.0 -20.0 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=ph_ref_b dir=in}
T {ph_ref_b} -66.0 -26.0 0 0 0.2 0.2 {}
L 4 -90.0 0.0 -70.0 0.0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=ph_share dir=in}
T {ph_share} -66.0 -6.0 0 0 0.2 0.2 {}
L 4 -90.0 20.0 -70.0 20.0 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ph_share_b dir=in}
T {ph_share_b} -66.0 14.0 0 0 0.2 0.2 {}
L 4 -90.0 40.0 -70.0 40.0 {}
B 5 -92.5 37.5 -87.5 42.5 {name=ph_empty dir=in}
T {ph_empty} -66.0 34.0 0 0 0.2 0.2 {}
L 4 -90.0 60.0 -70.0 60.0 {}
B 5 -92.5 57.5 -87.5 62.5 {name=ph_empty_b dir=in}
T {ph_empty_b} -66.0 54.0 0 0 0.2 0.2 {}
L 4 -90.0 80.0 -70.0 80.0 {}
B 5 -92.5 77.5 -87.5 82.5 {name=strobe dir=in}
T {strobe} -66.0 74.0 0 0 0.2 0.2 {}
L 4 70.0 -20.0 90.0 -20.0 {}
B 5 87.5 -22.5 92.5 -17.5 {name=cmp dir=out}
T {cmp} 66.0 -26.0 0 1 0.2 0.2 {}
T {@symname} -70.0 -160.0 0 0 0.25 0.25 {}
T {@name} -70.0 145.0 0 0 0.2 0.2 {}
