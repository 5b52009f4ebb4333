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
C {iopin.sym} -300 -440 0 1 {name=p5 lab=fb}
C {iopin.sym} -300 -400 0 1 {name=p6 lab=vbp}
C {iopin.sym} -300 -360 0 1 {name=p7 lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -140 0 0 {name=M1
W=840
L=0.18
nf=84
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
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 -140 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -110 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 -140 0 1 {name=l4 lab=avss}
T {input, 2.55 mA, gm/Id about 18: its noise is most of the jitter} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=M2
W=40
L=0.5
nf=4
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
C {lab_pin.sym} 320 -390 0 1 {name=l5 lab=out}
C {lab_pin.sym} 280 -360 0 0 {name=l6 lab=vcas}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=x}
C {lab_pin.sym} 320 -360 0 1 {name=l8 lab=avss}
T {cascode, long for output resistance} 240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -580 0 0 {name=M3
W=240
L=0.5
nf=120
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -550 0 1 {name=l9 lab=x}
C {lab_pin.sym} -20 -580 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 20 -610 0 1 {name=l11 lab=s3}
C {lab_pin.sym} 20 -580 0 1 {name=l12 lab=avdd}
T {input drain source, 120 replica fingers} -60 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -800 0 0 {name=R3
L=1.72
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -830 0 0 {name=l13 lab=avdd}
C {lab_pin.sym} 0 -770 0 0 {name=l14 lab=s3}
C {lab_pin.sym} -20 -800 0 0 {name=l15 lab=avss}
T {with R3b 81 ohm, each finger degenerated as the replica} -60 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 150 -800 0 0 {name=R3b
L=1.72
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 -830 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 150 -770 0 0 {name=l46 lab=s3}
C {lab_pin.sym} 130 -800 0 0 {name=l47 lab=avss}
T {162 ohm each, in parallel} 100 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -580 0 0 {name=M4
W=32
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -550 0 1 {name=l16 lab=out}
C {lab_pin.sym} 280 -580 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 320 -610 0 1 {name=l18 lab=s4}
C {lab_pin.sym} 320 -580 0 1 {name=l19 lab=avdd}
T {gain node load, 0.13 mA, long for ro} 240 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -800 0 0 {name=R4
L=20.9
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -830 0 0 {name=l20 lab=avdd}
C {lab_pin.sym} 300 -770 0 0 {name=l21 lab=s4}
C {lab_pin.sym} 280 -800 0 0 {name=l22 lab=avss}
T {1.25 k, low drop for headroom} 240 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -580 0 0 {name=M5
W=2
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -550 0 1 {name=l23 lab=in}
C {lab_pin.sym} 580 -580 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 620 -610 0 1 {name=l25 lab=s5}
C {lab_pin.sym} 620 -580 0 1 {name=l26 lab=avdd}
T {shift, 12 uA through rf} 540 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -800 0 0 {name=R5
L=19.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -830 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 600 -770 0 0 {name=l28 lab=s5}
C {lab_pin.sym} 580 -800 0 0 {name=l29 lab=avss}
T {10 k, as the replica} 540 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -580 0 0 {name=Rf
L=60.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -610 0 0 {name=l30 lab=fb}
C {lab_pin.sym} 900 -550 0 0 {name=l31 lab=in}
C {lab_pin.sym} 880 -580 0 0 {name=l32 lab=avss}
T {feedback 30 k, sets gain} 840 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -580 0 0 {name=Cf model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -610 0 0 {name=l33 lab=fb}
C {lab_pin.sym} 1100 -550 0 0 {name=l34 lab=in}
T {feedback 50 f, tau 1.5 ns} 1040 -530 0 0 0.2 0.2 {}
T {no gain-node capacitor: the loop is fastest and keeps the most phase with the node's own wiring, 20 fF extracted} 460 -310 0 0 0.2 0.2 {}
