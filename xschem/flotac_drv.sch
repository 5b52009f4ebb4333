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
T {completion latch: a comparator pulse of any width gives a whole pad pulse} 0 -420 0 0 0.3 0.3 {}
T {drive_n = !(en & (in | drive & low)); low is high until the pad is near the rail} 0 -380 0 0 0.3 0.3 {}
T {pad sense} 600 80 0 0 0.3 0.3 {}
T {output gates: fast off, slow on, no overlap} 900 -300 0 0 0.3 0.3 {}
T {output stage: slow, current-limited edges, because their return current reaches avss} 1500 -380 0 0 0.3 0.3 {}
T {through the substrate and each millivolt there is 6 fC at the input} 1500 -340 0 0 0.3 0.3 {}
T {local routes} 1800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=drive_n}
T {en low holds the pad low} 30 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=dvdd}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -40 0 1 {name=l7 lab=dvdd}
C {lab_pin.sym} 20 -10 0 1 {name=l8 lab=hold_p}
T {minimum, twice for the series pair} 30 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPD W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=hold_p}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=drive}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=dvdd}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=drive_n}
T {hold pair, minimum} 30 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MPL W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 lab=hold_p}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=low}
C {lab_pin.sym} 20 280 0 1 {name=l15 lab=dvdd}
C {lab_pin.sym} 20 310 0 1 {name=l16 lab=drive_n}
T {hold pair, minimum} 30 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MNE W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=drive_n}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=en}
C {lab_pin.sym} 320 -200 0 1 {name=l19 lab=dvss}
C {lab_pin.sym} 320 -170 0 1 {name=l20 lab=hold_n}
T {twice for the series pair} 330 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l21 lab=hold_n}
C {lab_pin.sym} 280 -40 0 0 {name=l22 lab=in}
C {lab_pin.sym} 320 -40 0 1 {name=l23 lab=dvss}
C {lab_pin.sym} 320 -10 0 1 {name=l24 lab=dvss}
T {a hit sets the latch} 330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l25 lab=hold_n}
C {lab_pin.sym} 280 120 0 0 {name=l26 lab=drive}
C {lab_pin.sym} 320 120 0 1 {name=l27 lab=dvss}
C {lab_pin.sym} 320 150 0 1 {name=l28 lab=stack}
T {holds while the pad is low} 330 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MNL W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l29 lab=stack}
C {lab_pin.sym} 280 280 0 0 {name=l30 lab=low}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=dvss}
C {lab_pin.sym} 320 310 0 1 {name=l32 lab=dvss}
T {releases when the pad is high} 330 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=dvdd}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=drive_n}
C {lab_pin.sym} 620 -200 0 1 {name=l35 lab=dvdd}
C {lab_pin.sym} 620 -170 0 1 {name=l36 lab=drive}
T {minimum, small switching current} 630 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l37 lab=drive}
C {lab_pin.sym} 580 -40 0 0 {name=l38 lab=drive_n}
C {lab_pin.sym} 620 -40 0 1 {name=l39 lab=dvss}
C {lab_pin.sym} 620 -10 0 1 {name=l40 lab=dvss}
T {minimum} 630 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 120 0 0 {name=MPS W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l41 lab=dvdd}
C {lab_pin.sym} 580 120 0 0 {name=l42 lab=out}
C {lab_pin.sym} 620 120 0 1 {name=l43 lab=dvdd}
C {lab_pin.sym} 620 150 0 1 {name=l44 lab=low}
T {lvt and strong: trips near 1.45 V at tt} 630 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MNS W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l45 lab=low}
C {lab_pin.sym} 580 280 0 0 {name=l46 lab=out}
C {lab_pin.sym} 620 280 0 1 {name=l47 lab=dvss}
C {lab_pin.sym} 620 310 0 1 {name=l48 lab=dvss}
T {weak, lifts the trip} 630 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPGP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l49 lab=dvdd}
C {lab_pin.sym} 880 -200 0 0 {name=l50 lab=drive}
C {lab_pin.sym} 920 -200 0 1 {name=l51 lab=dvdd}
C {lab_pin.sym} 920 -170 0 1 {name=l52 lab=gate_p}
T {fast off, charge stays in dvdd} 930 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -40 0 0 {name=MNGP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l53 lab=gate_p}
C {lab_pin.sym} 880 -40 0 0 {name=l54 lab=drive}
C {lab_pin.sym} 920 -40 0 1 {name=l55 lab=dvss}
C {lab_pin.sym} 920 -10 0 1 {name=l56 lab=dvss}
T {slow on: the pmos gate falls in 5 ns at tt} 930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 140 0 0 {name=CGP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 110 0 0 {name=l57 lab=gate_p}
C {lab_pin.sym} 900 170 0 0 {name=l58 lab=dvdd}
T {100 fF: sets that ramp} 930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPGN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l59 lab=dvdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l60 lab=drive}
C {lab_pin.sym} 1220 -200 0 1 {name=l61 lab=dvdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l62 lab=gate_n}
T {slow on: the nmos gate rises in 9 ns at tt} 1230 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MNGN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l63 lab=gate_n}
C {lab_pin.sym} 1180 -40 0 0 {name=l64 lab=drive}
C {lab_pin.sym} 1220 -40 0 1 {name=l65 lab=dvss}
C {lab_pin.sym} 1220 -10 0 1 {name=l66 lab=dvss}
T {fast off, charge stays in dvss} 1230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 140 0 0 {name=CGN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 110 0 0 {name=l67 lab=gate_n}
C {lab_pin.sym} 1200 170 0 0 {name=l68 lab=dvss}
T {100 fF: sets that ramp} 1230 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MP3 W=24 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l69 lab=dvdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l70 lab=gate_p}
C {lab_pin.sym} 1520 -200 0 1 {name=l71 lab=dvdd}
C {lab_pin.sym} 1520 -170 0 1 {name=l72 lab=out}
T {1.25 mA peak at tt: 7 ns rise into 5 pF} 1530 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=MN3 W=4.4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l73 lab=out}
C {lab_pin.sym} 1480 -40 0 0 {name=l74 lab=gate_n}
C {lab_pin.sym} 1520 -40 0 1 {name=l75 lab=dvss}
C {lab_pin.sym} 1520 -10 0 1 {name=l76 lab=dvss}
T {0.8 mA at tt: 11 ns fall, its current returns via dvss} 1530 0 0 0 0.2 0.2 {}
C {capa.sym} 1800 -200 0 0 {name=Cw1
m=1
value=2f}
C {lab_pin.sym} 1800 -230 0 0 {name=l77 lab=drive}
C {lab_pin.sym} 1800 -170 0 0 {name=l78 lab=dvss}
T {local route} 1820 -160 0 0 0.2 0.2 {}
C {capa.sym} 1800 -40 0 0 {name=Cw2
m=1
value=5f}
C {lab_pin.sym} 1800 -70 0 0 {name=l79 lab=gate_p}
C {lab_pin.sym} 1800 -10 0 0 {name=l80 lab=dvss}
T {route to the output pmos} 1820 0 0 0 0.2 0.2 {}
C {capa.sym} 1800 120 0 0 {name=Cw3
m=1
value=5f}
C {lab_pin.sym} 1800 90 0 0 {name=l81 lab=gate_n}
C {lab_pin.sym} 1800 150 0 0 {name=l82 lab=dvss}
T {route to the output nmos} 1820 160 0 0 0.2 0.2 {}
C {capa.sym} 1800 280 0 0 {name=Cw4
m=1
value=20f}
C {lab_pin.sym} 1800 250 0 0 {name=l83 lab=out}
C {lab_pin.sym} 1800 310 0 0 {name=l84 lab=dvss}
T {route to the pad} 1820 320 0 0 0.2 0.2 {}
