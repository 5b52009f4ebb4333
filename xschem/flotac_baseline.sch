v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=in}
C {iopin.sym} -200 -60 0 1 {name=p2 lab=bl}
C {iopin.sym} -200 -20 0 1 {name=p3 lab=avss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=Rbl L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=bl}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=Cbl model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l4 lab=bl}
C {lab_pin.sym} 100 -70 0 0 {name=l5 lab=avss}
