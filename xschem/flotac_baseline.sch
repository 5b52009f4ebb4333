v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=in}
C {iopin.sym} -300 -560 0 1 {name=p2 lab=bl}
C {iopin.sym} -300 -520 0 1 {name=p3 lab=avss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=Rbl
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=bl}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=avss}
T {56 k, tau 100 ns} -60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=Cbl model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 0 {name=l4 lab=bl}
C {lab_pin.sym} 300 -570 0 0 {name=l5 lab=avss}
T {1.8 p} 240 -550 0 0 0.2 0.2 {}
