v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 360 60 360 {}
L 4 -60 -20 -60 360 {}
L 4 60 -20 60 360 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avdd dir=inout}
L 4 -80 0 -60 0 {}
T {avdd} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=avss dir=inout}
L 4 -80 40 -60 40 {}
T {avss} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ibias dir=inout}
L 4 -80 80 -60 80 {}
T {ibias} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vbp_tia dir=inout}
L 4 -80 120 -60 120 {}
T {vbp_tia} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vcas dir=inout}
L 4 -80 160 -60 160 {}
T {vcas} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vbn_sf dir=inout}
L 4 -80 200 -60 200 {}
T {vbn_sf} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vbp_disc dir=inout}
L 4 -80 240 -60 240 {}
T {vbp_disc} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vbn_disc dir=inout}
L 4 -80 280 -60 280 {}
T {vbn_disc} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=vbn_dac dir=inout}
L 4 -80 320 -60 320 {}
T {vbn_dac} -55 314 0 0 0.15 0.15 {}
T {@symname} -55 365 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
