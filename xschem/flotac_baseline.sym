v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=inout}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bl dir=inout}
L 4 -80 40 -60 40 {}
T {bl} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=avss dir=inout}
L 4 -80 80 -60 80 {}
T {avss} -55 74 0 0 0.15 0.15 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
