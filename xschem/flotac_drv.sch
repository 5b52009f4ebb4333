v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=dvdd}
C {iopin.sym} -400 -160 0 1 {name=p2 lab=dvss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=en}
C {opin.sym} -400 -40 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=dvdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=gate}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=dvdd}
T {small load on in} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPE
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=dvdd}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=gate}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=en}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=dvdd}
T {same as in side} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 50 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 20 110 0 0 {name=l10 lab=stack}
C {lab_pin.sym} -20 80 0 0 {name=l11 lab=in}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=dvss}
T {in at stack top, faster} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNE
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=stack}
C {lab_pin.sym} 20 250 0 0 {name=l14 lab=dvss}
C {lab_pin.sym} -20 220 0 0 {name=l15 lab=en}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=dvss}
T {en static, stack bottom} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP1
L=0.15
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 0 {name=l17 lab=dvdd}
C {lab_pin.sym} 320 -170 0 0 {name=l18 lab=first}
C {lab_pin.sym} 280 -200 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 320 -200 0 0 {name=l20 lab=dvdd}
T {p/n 2.3, equal edges} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MN1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -90 0 0 {name=l21 lab=first}
C {lab_pin.sym} 320 -30 0 0 {name=l22 lab=dvss}
C {lab_pin.sym} 280 -60 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 320 -60 0 0 {name=l24 lab=dvss}
T {fanout 2 from nand} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 80 0 0 {name=MP2
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 50 0 0 {name=l25 lab=dvdd}
C {lab_pin.sym} 320 110 0 0 {name=l26 lab=second}
C {lab_pin.sym} 280 80 0 0 {name=l27 lab=first}
C {lab_pin.sym} 320 80 0 0 {name=l28 lab=dvdd}
T {fanout 7} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MN2
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 190 0 0 {name=l29 lab=second}
C {lab_pin.sym} 320 250 0 0 {name=l30 lab=dvss}
C {lab_pin.sym} 280 220 0 0 {name=l31 lab=first}
C {lab_pin.sym} 320 220 0 0 {name=l32 lab=dvss}
T {fanout 7} 340 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP3
L=0.15
W=150
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 0 {name=l33 lab=dvdd}
C {lab_pin.sym} 620 -170 0 0 {name=l34 lab=out}
C {lab_pin.sym} 580 -200 0 0 {name=l35 lab=second}
C {lab_pin.sym} 620 -200 0 0 {name=l36 lab=dvdd}
T {rise matches fall, 5 pF} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MN3
L=0.15
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -90 0 0 {name=l37 lab=out}
C {lab_pin.sym} 620 -30 0 0 {name=l38 lab=dvss}
C {lab_pin.sym} 580 -60 0 0 {name=l39 lab=second}
C {lab_pin.sym} 620 -60 0 0 {name=l40 lab=dvss}
T {5 pF edge 0.5 ns at ss} 640 -70 0 0 0.2 0.2 {}
C {capa.sym} 900 -200 0 0 {name=Cw1
m=1
value=1f}
C {lab_pin.sym} 900 -230 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 900 -170 0 0 {name=l42 lab=dvss}
T {local route} 920 -210 0 0 0.2 0.2 {}
C {capa.sym} 900 -60 0 0 {name=Cw2
m=1
value=2f}
C {lab_pin.sym} 900 -90 0 0 {name=l43 lab=first}
C {lab_pin.sym} 900 -30 0 0 {name=l44 lab=dvss}
T {local route} 920 -70 0 0 0.2 0.2 {}
C {capa.sym} 900 80 0 0 {name=Cw3
m=1
value=10f}
C {lab_pin.sym} 900 50 0 0 {name=l45 lab=second}
C {lab_pin.sym} 900 110 0 0 {name=l46 lab=dvss}
T {wide gate route} 920 70 0 0 0.2 0.2 {}
C {capa.sym} 900 220 0 0 {name=Cw4
m=1
value=20f}
C {lab_pin.sym} 900 190 0 0 {name=l47 lab=out}
C {lab_pin.sym} 900 250 0 0 {name=l48 lab=dvss}
T {route to pad} 920 210 0 0 0.2 0.2 {}
