v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=avdd}
C {iopin.sym} -300 -560 0 1 {name=p2 lab=avss}
C {iopin.sym} -300 -520 0 1 {name=p3 lab=in}
C {iopin.sym} -300 -480 0 1 {name=p4 lab=out}
C {iopin.sym} -300 -440 0 1 {name=p5 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=M1
W=64
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=out}
T {follower, body to source, 0.25 mA} -60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M2
W=90
L=0.5
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=avss}
T {sink, 45 diode copies, 0.25 mA} -60 -210 0 0 0.2 0.2 {}
