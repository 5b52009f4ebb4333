v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 0 80 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=dvdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=dvss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {dvdd} 5 -48 0 0 0.15 0.15 {}
T {dvss} 5 35 0 0 0.15 0.15 {}
T {in} -55 -27 0 0 0.15 0.15 {}
T {en} -55 13 0 0 0.15 0.15 {}
T {out} 30 -7 0 0 0.15 0.15 {}
T {@symname} -50 -75 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
