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
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=iovss dir=inout}
T {vdd} 5 -35 0 0 0.2 0.2 {}
T {iovss} 5 25 0 0 0.2 0.2 {}
T {@symname} -55 -10 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
