v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70.0 -60.0 70.0 60.0 {}
L 4 70.0 -40.0 90.0 -40.0 {}
B 5 87.5 -42.5 92.5 -37.5 {name=vdd dir=inout}
T {vdd} 66.0 -46.0 0 1 0.2 0.2 {}
L 4 70.0 -20.0 90.0 -20.0 {}
B 5 87.5 -22.5 92.5 -17.5 {name=vss dir=inout}
T {vss} 66.0 -26.0 0 1 0.2 0.2 {}
L 4 -90.0 -40.0 -70.0 -40.0 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=ibias dir=in}
T {ibias} -66.0 -46.0 0 0 0.2 0.2 {}
L 4 -90.0 -20.0 -70.0 -20.0 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vcm dir=in}
T {vcm} -66.0 -26.0 0 0 0.2 0.2 {}
L 4 70.0 0.0 90.0 0.0 {}
B 5 87.5 -2.5 92.5 2.5 {name=inn dir=inout}
T {inn} 66.0 -6.0 0 1 0.2 0.2 {}
L 4 70.0 20.0 90.0 20.0 {}
B 5 87.5 17.5 92.5 22.5 {name=out dir=inout}
T {out} 66.0 14.0 0 1 0.2 0.2 {}
L 4 70.0 40.0 90.0 40.0 {}
B 5 87.5 37.5 92.5 42.5 {name=ibias_core dir=inout}
T {ibias_core} 66.0 34.0 0 1 0.2 0.2 {}
T {@symname} -70.0 -80.0 0 0 0.25 0.25 {}
T {@name} -70.0 65.0 0 0 0.2 0.2 {}
