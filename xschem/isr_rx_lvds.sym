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
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -40 -80 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=ibias dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd33 dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=iovss dir=inout}
T {inp} -75 -25 0 0 0.2 0.2 {}
T {inn} -75 15 0 0 0.2 0.2 {}
T {out} 50 -5 0 0 0.2 0.2 {}
T {ibias} -55 -55 0 0 0.2 0.2 {}
T {vdd33} -15 -55 0 0 0.2 0.2 {}
T {vdd} 30 -55 0 0 0.2 0.2 {}
T {iovss} -15 40 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
