v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70.0 -40.0 70.0 40.0 {}
L 4 70.0 -20.0 90.0 -20.0 {}
B 5 87.5 -22.5 92.5 -17.5 {name=vdd dir=inout}
T {vdd} 66.0 -26.0 0 1 0.2 0.2 {}
L 4 70.0 0.0 90.0 0.0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vss dir=inout}
T {vss} 66.0 -6.0 0 1 0.2 0.2 {}
L 4 -90.0 -20.0 -70.0 -20.0 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=strobe dir=in}
T {strobe} -66.0 -26.0 0 0 0.2 0.2 {}
L 4 -90.0 0.0 -70.0 0.0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=inp dir=in}
T {inp} -66.0 -6.0 0 0 0.2 0.2 {}
L 4 -90.0 20.0 -70.0 20.0 {}
B 5 -92.5 17.5 -87.5 22.5 {name=inm dir=in}
T {inm} -66.0 14.0 0 0 0.2 0.2 {}
L 4 70.0 20.0 90.0 20.0 {}
B 5 87.5 17.5 92.5 22.5 {name=cmp dir=inout}
T {cmp} 66.0 14.0 0 1 0.2 0.2 {}
T {@symname} -70.0 -60.0 0 0 0.25 0.25 {}
T {@name} -70.0 45.0 0 0 0.2 0.2 {}
