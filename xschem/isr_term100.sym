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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=padp dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=padn dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ct dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=iovss dir=inout}
T {padp} -55 -25 0 0 0.2 0.2 {}
T {padn} -55 15 0 0 0.2 0.2 {}
T {ct} 55 -5 0 1 0.2 0.2 {}
T {iovss} 5 25 0 0 0.2 0.2 {}
T {@symname} -55 -35 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
