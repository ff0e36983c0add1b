v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70.0 -50.0 70.0 50.0 {}
L 4 70.0 -30.0 90.0 -30.0 {}
B 5 87.5 -32.5 92.5 -27.5 {name=a dir=inout}
T {a} 66.0 -36.0 0 1 0.2 0.2 {}
L 4 70.0 -10.0 90.0 -10.0 {}
B 5 87.5 -12.5 92.5 -7.5 {name=b dir=inout}
T {b} 66.0 -16.0 0 1 0.2 0.2 {}
L 4 -90.0 -30.0 -70.0 -30.0 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=on dir=in}
T {on} -66.0 -36.0 0 0 0.2 0.2 {}
L 4 -90.0 -10.0 -70.0 -10.0 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=on_b dir=in}
T {on_b} -66.0 -16.0 0 0 0.2 0.2 {}
L 4 70.0 10.0 90.0 10.0 {}
B 5 87.5 7.5 92.5 12.5 {name=vdd dir=inout}
T {vdd} 66.0 4.0 0 1 0.2 0.2 {}
L 4 70.0 30.0 90.0 30.0 {}
B 5 87.5 27.5 92.5 32.5 {name=vss dir=inout}
T {vss} 66.0 24.0 0 1 0.2 0.2 {}
T {@symname} -70.0 -70.0 0 0 0.25 0.25 {}
T {@name} -70.0 55.0 0 0 0.2 0.2 {}
