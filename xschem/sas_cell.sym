v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70.0 -110.0 70.0 110.0 {}
L 4 70.0 -90.0 90.0 -90.0 {}
B 5 87.5 -92.5 92.5 -87.5 {name=vdd dir=inout}
T {vdd} 66.0 -96.0 0 1 0.2 0.2 {}
L 4 70.0 -70.0 90.0 -70.0 {}
B 5 87.5 -72.5 92.5 -67.5 {name=vss dir=inout}
T {vss} 66.0 -76.0 0 1 0.2 0.2 {}
L 4 70.0 -50.0 90.0 -50.0 {}
B 5 87.5 -52.5 92.5 -47.5 {name=vcm dir=inout}
T {vcm} 66.0 -56.0 0 1 0.2 0.2 {}
L 4 70.0 -30.0 90.0 -30.0 {}
B 5 87.5 -32.5 92.5 -27.5 {name=tia_in dir=inout}
T {tia_in} 66.0 -36.0 0 1 0.2 0.2 {}
L 4 70.0 -10.0 90.0 -10.0 {}
B 5 87.5 -12.5 92.5 -7.5 {name=tia_out dir=inout}
T {tia_out} 66.0 -16.0 0 1 0.2 0.2 {}
L 4 70.0 10.0 90.0 10.0 {}
B 5 87.5 7.5 92.5 12.5 {name=stor dir=inout}
T {stor} 66.0 4.0 0 1 0.2 0.2 {}
L 4 -90.0 -90.0 -70.0 -90.0 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=ph_in dir=in}
T {ph_in} -66.0 -96.0 0 0 0.2 0.2 {}
L 4 -90.0 -70.0 -70.0 -70.0 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=ph_in_b dir=in}
T {ph_in_b} -66.0 -76.0 0 0 0.2 0.2 {}
L 4 -90.0 -50.0 -70.0 -50.0 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=ph_out dir=in}
T {ph_out} -66.0 -56.0 0 0 0.2 0.2 {}
L 4 -90.0 -30.0 -70.0 -30.0 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=ph_out_b dir=in}
T {ph_out_b} -66.0 -36.0 0 0 0.2 0.2 {}
L 4 -90.0 -10.0 -70.0 -10.0 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=ph_ref dir=in}
T {ph_ref} -66.0 -16.0 0 0 0.2 0.2 {}
L 4 -90.0 10.0 -70.0 10.0 {}
B 5 -92.5 7.5 -87.5 12.5 {name=ph_ref_b dir=in}
T {ph_ref_b} -66.0 4.0 0 0 0.2 0.2 {}
L 4 -90.0 30.0 -70.0 30.0 {}
B 5 -92.5 27.5 -87.5 32.5 {name=ph_share dir=in}
T {ph_share} -66.0 24.0 0 0 0.2 0.2 {}
L 4 -90.0 50.0 -70.0 50.0 {}
B 5 -92.5 47.5 -87.5 52.5 {name=ph_share_b dir=in}
T {ph_share_b} -66.0 44.0 0 0 0.2 0.2 {}
L 4 -90.0 70.0 -70.0 70.0 {}
B 5 -92.5 67.5 -87.5 72.5 {name=ph_empty dir=in}
T {ph_empty} -66.0 64.0 0 0 0.2 0.2 {}
L 4 -90.0 90.0 -70.0 90.0 {}
B 5 -92.5 87.5 -87.5 92.5 {name=ph_empty_b dir=in}
T {ph_empty_b} -66.0 84.0 0 0 0.2 0.2 {}
L 4 70.0 30.0 90.0 30.0 {}
B 5 87.5 27.5 92.5 32.5 {name=vdd_pair dir=inout}
T {vdd_pair} 66.0 24.0 0 1 0.2 0.2 {}
T {@symname} -70.0 -130.0 0 0 0.25 0.25 {}
T {@name} -70.0 115.0 0 0 0.2 0.2 {}
