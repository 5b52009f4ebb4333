v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 200 60 200 {}
L 4 -60 -20 -60 200 {}
L 4 60 -20 60 200 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avdd dir=inout}
L 4 -80 0 -60 0 {}
T {avdd} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=avss dir=inout}
L 4 -80 40 -60 40 {}
T {avss} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=in dir=inout}
L 4 -80 80 -60 80 {}
T {in} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=out dir=inout}
L 4 -80 120 -60 120 {}
T {out} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbn dir=inout}
L 4 -80 160 -60 160 {}
T {vbn} -55 154 0 0 0.15 0.15 {}
T {@symname} -55 205 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
