v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=ibias dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd33 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=iovss dir=inout}
T {vdd33} 5 -35 0 0 0.2 0.2 {}
T {iovss} 5 25 0 0 0.2 0.2 {}
T {ibias} 25 -5 0 0 0.2 0.2 {}
T {@symname} -55 -10 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
