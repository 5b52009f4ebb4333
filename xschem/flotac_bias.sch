v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=avdd}
C {iopin.sym} -300 -560 0 1 {name=p2 lab=avss}
C {iopin.sym} -300 -520 0 1 {name=p3 lab=ibias}
C {iopin.sym} -300 -480 0 1 {name=p4 lab=vbp_tia}
C {iopin.sym} -300 -440 0 1 {name=p5 lab=vcas}
C {iopin.sym} -300 -400 0 1 {name=p6 lab=vbn_sf}
C {iopin.sym} -300 -360 0 1 {name=p7 lab=vbp_disc}
C {iopin.sym} -300 -320 0 1 {name=p8 lab=vbn_disc}
C {iopin.sym} -300 -280 0 1 {name=p9 lab=vbn_dac}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M1
W=2
L=1
nf=1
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
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=avss}
T {input diode, 4 units, 5 uA each} -60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M2
W=2
L=1
nf=1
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
C {lab_pin.sym} 320 -630 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 -570 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 320 -600 0 1 {name=l8 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M3
W=2
L=1
nf=1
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
C {lab_pin.sym} 620 -630 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 -570 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 620 -600 0 1 {name=l12 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M4
W=2
L=1
nf=1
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
C {lab_pin.sym} 920 -630 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 -570 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 920 -600 0 1 {name=l16 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=M5
W=2
L=1
nf=1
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
C {lab_pin.sym} 1220 -630 0 1 {name=l17 lab=vbp_disc}
C {lab_pin.sym} 1180 -600 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1220 -570 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1220 -600 0 1 {name=l20 lab=avss}
T {unit sink, 5 uA} 1140 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=M7
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -570 0 1 {name=l21 lab=vbp_disc}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 lab=vbp_disc}
C {lab_pin.sym} 1520 -630 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 1520 -600 0 1 {name=l24 lab=avdd}
T {disc pmos unit diode, 5 uA} 1440 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=M6
W=2
L=1
nf=1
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
C {lab_pin.sym} 20 -370 0 1 {name=l25 lab=vbp_disc}
C {lab_pin.sym} -20 -340 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 -310 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 20 -340 0 1 {name=l28 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=M8
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -310 0 1 {name=l29 lab=vbp_disc}
C {lab_pin.sym} 280 -340 0 0 {name=l30 lab=vbp_disc}
C {lab_pin.sym} 320 -370 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 320 -340 0 1 {name=l32 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=M9
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -310 0 1 {name=l33 lab=vbn_disc}
C {lab_pin.sym} 580 -340 0 0 {name=l34 lab=vbp_disc}
C {lab_pin.sym} 620 -370 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 620 -340 0 1 {name=l36 lab=avdd}
T {unit source, 5 uA} 540 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -340 0 0 {name=M10
W=6
L=1
nf=1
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
C {lab_pin.sym} 920 -370 0 1 {name=l37 lab=vbn_disc}
C {lab_pin.sym} 880 -340 0 0 {name=l38 lab=vbn_disc}
C {lab_pin.sym} 920 -310 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 920 -340 0 1 {name=l40 lab=avss}
T {disc nmos unit diode, wide for low vdsat in the tails} 840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -340 0 0 {name=M11
W=4
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -310 0 1 {name=l41 lab=vbn_dac}
C {lab_pin.sym} 1180 -340 0 0 {name=l42 lab=vbp_disc}
C {lab_pin.sym} 1220 -370 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 1220 -340 0 1 {name=l44 lab=avdd}
T {two unit sources, 10 uA} 1140 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -340 0 0 {name=M12
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 1520 -370 0 1 {name=l45 lab=vbn_dac}
C {lab_pin.sym} 1480 -340 0 0 {name=l46 lab=vbn_dac}
C {lab_pin.sym} 1520 -310 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 1520 -340 0 1 {name=l48 lab=avss}
T {dac unit diode, 40 units, 0.25 uA each, 10 uA so the dac bias settles within 1 us} 1440 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M13
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 20 -110 0 1 {name=l49 lab=vbn_dac}
C {lab_pin.sym} -20 -80 0 0 {name=l50 lab=vbn_dac}
C {lab_pin.sym} 20 -50 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 20 -80 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M14
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 320 -110 0 1 {name=l53 lab=vbn_dac}
C {lab_pin.sym} 280 -80 0 0 {name=l54 lab=vbn_dac}
C {lab_pin.sym} 320 -50 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 320 -80 0 1 {name=l56 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=M15
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 620 -110 0 1 {name=l57 lab=vbn_dac}
C {lab_pin.sym} 580 -80 0 0 {name=l58 lab=vbn_dac}
C {lab_pin.sym} 620 -50 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 620 -80 0 1 {name=l60 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=M16
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 920 -110 0 1 {name=l61 lab=vbn_dac}
C {lab_pin.sym} 880 -80 0 0 {name=l62 lab=vbn_dac}
C {lab_pin.sym} 920 -50 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 920 -80 0 1 {name=l64 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=M17
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 1220 -110 0 1 {name=l65 lab=vbn_dac}
C {lab_pin.sym} 1180 -80 0 0 {name=l66 lab=vbn_dac}
C {lab_pin.sym} 1220 -50 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 1220 -80 0 1 {name=l68 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=M18
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 1520 -110 0 1 {name=l69 lab=vbn_dac}
C {lab_pin.sym} 1480 -80 0 0 {name=l70 lab=vbn_dac}
C {lab_pin.sym} 1520 -50 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 1520 -80 0 1 {name=l72 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M19
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 20 150 0 1 {name=l73 lab=vbn_dac}
C {lab_pin.sym} -20 180 0 0 {name=l74 lab=vbn_dac}
C {lab_pin.sym} 20 210 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 20 180 0 1 {name=l76 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M20
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 320 150 0 1 {name=l77 lab=vbn_dac}
C {lab_pin.sym} 280 180 0 0 {name=l78 lab=vbn_dac}
C {lab_pin.sym} 320 210 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 320 180 0 1 {name=l80 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=M21
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 620 150 0 1 {name=l81 lab=vbn_dac}
C {lab_pin.sym} 580 180 0 0 {name=l82 lab=vbn_dac}
C {lab_pin.sym} 620 210 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 620 180 0 1 {name=l84 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=M22
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 920 150 0 1 {name=l85 lab=vbn_dac}
C {lab_pin.sym} 880 180 0 0 {name=l86 lab=vbn_dac}
C {lab_pin.sym} 920 210 0 1 {name=l87 lab=avss}
C {lab_pin.sym} 920 180 0 1 {name=l88 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 180 0 0 {name=M23
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 1220 150 0 1 {name=l89 lab=vbn_dac}
C {lab_pin.sym} 1180 180 0 0 {name=l90 lab=vbn_dac}
C {lab_pin.sym} 1220 210 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 1220 180 0 1 {name=l92 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 180 0 0 {name=M24
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 1520 150 0 1 {name=l93 lab=vbn_dac}
C {lab_pin.sym} 1480 180 0 0 {name=l94 lab=vbn_dac}
C {lab_pin.sym} 1520 210 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1520 180 0 1 {name=l96 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M25
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 20 410 0 1 {name=l97 lab=vbn_dac}
C {lab_pin.sym} -20 440 0 0 {name=l98 lab=vbn_dac}
C {lab_pin.sym} 20 470 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 20 440 0 1 {name=l100 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M26
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 320 410 0 1 {name=l101 lab=vbn_dac}
C {lab_pin.sym} 280 440 0 0 {name=l102 lab=vbn_dac}
C {lab_pin.sym} 320 470 0 1 {name=l103 lab=avss}
C {lab_pin.sym} 320 440 0 1 {name=l104 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M27
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 620 410 0 1 {name=l105 lab=vbn_dac}
C {lab_pin.sym} 580 440 0 0 {name=l106 lab=vbn_dac}
C {lab_pin.sym} 620 470 0 1 {name=l107 lab=avss}
C {lab_pin.sym} 620 440 0 1 {name=l108 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=M28
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 920 410 0 1 {name=l109 lab=vbn_dac}
C {lab_pin.sym} 880 440 0 0 {name=l110 lab=vbn_dac}
C {lab_pin.sym} 920 470 0 1 {name=l111 lab=avss}
C {lab_pin.sym} 920 440 0 1 {name=l112 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M29
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 1220 410 0 1 {name=l113 lab=vbn_dac}
C {lab_pin.sym} 1180 440 0 0 {name=l114 lab=vbn_dac}
C {lab_pin.sym} 1220 470 0 1 {name=l115 lab=avss}
C {lab_pin.sym} 1220 440 0 1 {name=l116 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M30
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 1520 410 0 1 {name=l117 lab=vbn_dac}
C {lab_pin.sym} 1480 440 0 0 {name=l118 lab=vbn_dac}
C {lab_pin.sym} 1520 470 0 1 {name=l119 lab=avss}
C {lab_pin.sym} 1520 440 0 1 {name=l120 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M31
W=0.42
L=16
nf=1
mult=2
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
C {lab_pin.sym} 20 670 0 1 {name=l121 lab=vbn_dac}
C {lab_pin.sym} -20 700 0 0 {name=l122 lab=vbn_dac}
C {lab_pin.sym} 20 730 0 1 {name=l123 lab=avss}
C {lab_pin.sym} 20 700 0 1 {name=l124 lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=M32
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 730 0 1 {name=l125 lab=vbn_sf}
C {lab_pin.sym} 280 700 0 0 {name=l126 lab=vbp_disc}
C {lab_pin.sym} 320 670 0 1 {name=l127 lab=avdd}
C {lab_pin.sym} 320 700 0 1 {name=l128 lab=avdd}
T {unit source, 5 uA} 240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M33
W=2
L=0.5
nf=1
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
C {lab_pin.sym} 620 670 0 1 {name=l129 lab=vbn_sf}
C {lab_pin.sym} 580 700 0 0 {name=l130 lab=vbn_sf}
C {lab_pin.sym} 620 730 0 1 {name=l131 lab=avss}
C {lab_pin.sym} 620 700 0 1 {name=l132 lab=avss}
T {follower sink copy, 5 uA} 540 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M34
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 730 0 1 {name=l133 lab=vcas_gen}
C {lab_pin.sym} 880 700 0 0 {name=l134 lab=vbp_disc}
C {lab_pin.sym} 920 670 0 1 {name=l135 lab=avdd}
C {lab_pin.sym} 920 700 0 1 {name=l136 lab=avdd}
T {unit source, 5 uA} 840 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 700 0 0 {name=R1
L=160
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l137 lab=vcas_gen}
C {lab_pin.sym} 1200 730 0 0 {name=l138 lab=casd}
C {lab_pin.sym} 1180 700 0 0 {name=l139 lab=avss}
T {60 k, input drain 0.3 V} 1140 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M35
W=2
L=1
nf=1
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
C {lab_pin.sym} 1520 670 0 1 {name=l140 lab=casd}
C {lab_pin.sym} 1480 700 0 0 {name=l141 lab=casd}
C {lab_pin.sym} 1520 730 0 1 {name=l142 lab=avss}
C {lab_pin.sym} 1520 700 0 1 {name=l143 lab=avss}
T {cascode vgs copy, 5 uA} 1440 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l144 lab=vcas}
C {lab_pin.sym} 0 990 0 0 {name=l145 lab=avss}
T {vcas decoupling, 0.5 p, settles in 0.1 us} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=M36
W=2
L=1
nf=1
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
C {lab_pin.sym} 320 930 0 1 {name=l146 lab=vbp_rep}
C {lab_pin.sym} 280 960 0 0 {name=l147 lab=ibias}
C {lab_pin.sym} 320 990 0 1 {name=l148 lab=avss}
C {lab_pin.sym} 320 960 0 1 {name=l149 lab=avss}
T {unit sink, 4 for the replica} 240 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=M37
W=2
L=1
nf=1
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
C {lab_pin.sym} 620 930 0 1 {name=l150 lab=vbp_rep}
C {lab_pin.sym} 580 960 0 0 {name=l151 lab=ibias}
C {lab_pin.sym} 620 990 0 1 {name=l152 lab=avss}
C {lab_pin.sym} 620 960 0 1 {name=l153 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=M38
W=2
L=1
nf=1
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
C {lab_pin.sym} 920 930 0 1 {name=l154 lab=vbp_rep}
C {lab_pin.sym} 880 960 0 0 {name=l155 lab=ibias}
C {lab_pin.sym} 920 990 0 1 {name=l156 lab=avss}
C {lab_pin.sym} 920 960 0 1 {name=l157 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M39
W=2
L=1
nf=1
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
C {lab_pin.sym} 1220 930 0 1 {name=l158 lab=vbp_rep}
C {lab_pin.sym} 1180 960 0 0 {name=l159 lab=ibias}
C {lab_pin.sym} 1220 990 0 1 {name=l160 lab=avss}
C {lab_pin.sym} 1220 960 0 1 {name=l161 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 960 0 0 {name=M40
W=2
L=0.5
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
C {lab_pin.sym} 1520 990 0 1 {name=l162 lab=vbp_rep}
C {lab_pin.sym} 1480 960 0 0 {name=l163 lab=vbp_rep}
C {lab_pin.sym} 1520 930 0 1 {name=l164 lab=rep}
C {lab_pin.sym} 1520 960 0 1 {name=l165 lab=avdd}
T {one tia source finger, 20 uA} 1440 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1220 0 0 {name=R2
L=19.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1190 0 0 {name=l166 lab=avdd}
C {lab_pin.sym} 0 1250 0 0 {name=l167 lab=rep}
C {lab_pin.sym} -20 1220 0 0 {name=l168 lab=avss}
T {one finger's share of the tia degeneration: 120 fingers on 81 ohm} -60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1220 0 0 {name=C2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1190 0 0 {name=l169 lab=avdd}
C {lab_pin.sym} 300 1250 0 0 {name=l170 lab=vbp_tia}
T {vbp decoupling, 3.9 p} 240 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1220 0 0 {name=Rfil_tia L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1190 0 0 {name=l901 lab=vbp_rep}
C {lab_pin.sym} 600 1250 0 0 {name=l902 lab=vbp_tia}
C {lab_pin.sym} 580 1220 0 0 {name=l903 lab=avss}
T {10 kohm, with c2 a 4 MHz filter for the replica noise, settled to 0.1 mV by 2 us} 630 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1220 0 0 {name=Rfil_cas L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1190 0 0 {name=l904 lab=vcas_gen}
C {lab_pin.sym} 900 1250 0 0 {name=l905 lab=vcas}
C {lab_pin.sym} 880 1220 0 0 {name=l906 lab=avss}
T {25 kohm, with c1 a filter near 2.5 MHz} 930 1260 0 0 0.2 0.2 {}
