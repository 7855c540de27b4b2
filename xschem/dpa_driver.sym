v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
L 4 -80 -30 -60 -30 {}
T {vdd} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
L 4 -80 -10 -60 -10 {}
T {vss} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
L 4 -80 10 -60 10 {}
T {en} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=in dir=in}
L 4 -80 30 -60 30 {}
T {in} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=gp dir=out}
L 4 60 -30 80 -30 {}
T {gp} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=gn dir=out}
L 4 60 -10 80 -10 {}
T {gn} 55 -16 0 1 0.2 0.2 {}
T {@symname} -50 -75 0 0 0.2 0.2 {}
T {@name} -50 55 0 0 0.2 0.2 {}
