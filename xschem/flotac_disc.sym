v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 500 60 500 {}
L 4 -60 -20 -60 500 {}
L 4 60 -20 60 500 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avdd dir=inout}
L 4 -80 0 -60 0 {}
T {avdd} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=avss dir=inout}
L 4 -80 40 -60 40 {}
T {avss} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=sig dir=inout}
L 4 -80 80 -60 80 {}
T {sig} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=bl dir=inout}
L 4 -80 120 -60 120 {}
T {bl} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=cal dir=inout}
L 4 -80 160 -60 160 {}
T {cal} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=eq dir=inout}
L 4 -80 200 -60 200 {}
T {eq} -55 194 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vbp dir=inout}
L 4 -80 240 -60 240 {}
T {vbp} -55 234 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vbn dir=inout}
L 4 -80 280 -60 280 {}
T {vbn} -55 274 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=rs_top dir=inout}
L 4 -80 320 -60 320 {}
T {rs_top} -55 314 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=rs_bot dir=inout}
L 4 -80 360 -60 360 {}
T {rs_bot} -55 354 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=rr_top dir=inout}
L 4 -80 400 -60 400 {}
T {rr_top} -55 394 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=rr_bot dir=inout}
L 4 -80 440 -60 440 {}
T {rr_bot} -55 434 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=dout dir=inout}
L 4 -80 480 -60 480 {}
T {dout} -55 474 0 0 0.15 0.15 {}
T {@symname} -55 505 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
