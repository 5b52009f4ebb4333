v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 1 {name=p1 lab=avdd}
C {iopin.sym} -400 -960 0 1 {name=p2 lab=avss}
C {iopin.sym} -400 -920 0 1 {name=p3 lab=sig}
C {iopin.sym} -400 -880 0 1 {name=p4 lab=bl}
C {iopin.sym} -400 -840 0 1 {name=p5 lab=cal}
C {iopin.sym} -400 -820 0 1 {name=p13 lab=eq}
C {iopin.sym} -400 -800 0 1 {name=p6 lab=vbp}
C {iopin.sym} -400 -760 0 1 {name=p7 lab=vbn}
C {iopin.sym} -400 -720 0 1 {name=p8 lab=rs_top}
C {iopin.sym} -400 -680 0 1 {name=p9 lab=rs_bot}
C {iopin.sym} -400 -640 0 1 {name=p10 lab=rr_top}
C {iopin.sym} -400 -600 0 1 {name=p11 lab=rr_bot}
C {iopin.sym} -400 -560 0 1 {name=p12 lab=dout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mfs W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sig}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=rs_top}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=rs_top}
T {follower, large area for offset (lvt pmos matches poorly), long for level shift} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=Mfr W=100 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=avss}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=bl}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=rr_top}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=rr_top}
T {matched follower} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=Mss W=120 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=rs_top}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=avdd}
T {30 units, 150 uA, follower fast on the rising edge} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=Msr W=120 L=1 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=rr_top}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=avdd}
T {matched source} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 0 0 0 {name=Rsig L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=rs_top}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=rs_bot}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=avss}
T {2 kohm, lsb 0.5 mV} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 0 0 0 {name=Rref L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l20 lab=rr_top}
C {lab_pin.sym} 1300 30 0 0 {name=l21 lab=rr_bot}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=avss}
T {matched shift} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1a W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=o1n}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=rs_bot}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=tail1}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=avss}
T {lvt pair, low cm, large for offset} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=M2a W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l27 lab=o1p}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=rr_bot}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=tail1}
C {lab_pin.sym} 280 200 0 1 {name=l30 lab=avss}
T {pair half} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=M2b W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l31 lab=o1p}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=rr_bot}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=tail1}
C {lab_pin.sym} 540 200 0 1 {name=l34 lab=avss}
T {pair half} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=M1b W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l35 lab=o1n}
C {lab_pin.sym} 760 200 0 0 {name=l36 lab=rs_bot}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=tail1}
C {lab_pin.sym} 800 200 0 1 {name=l38 lab=avss}
T {pair half} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=Mt1 W=96 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l39 lab=tail1}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=avss}
C {lab_pin.sym} 1060 200 0 1 {name=l42 lab=avss}
T {16 units, 80 uA, low vdsat keeps the tail saturated} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 200 0 0 {name=Rln L=32 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 170 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 1300 230 0 0 {name=l44 lab=o1n}
C {lab_pin.sym} 1280 200 0 0 {name=l45 lab=avss}
T {15 kohm load, gain near 9 at twice the speed} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 200 0 0 {name=Rlp L=32 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 170 0 0 {name=l46 lab=avdd}
C {lab_pin.sym} 1560 230 0 0 {name=l47 lab=o1p}
C {lab_pin.sym} 1540 200 0 0 {name=l48 lab=avss}
T {matched load} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=Mcn W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=o1n}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=cal_b}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=capn}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=avdd}
T {lvt switch, low resistance at o1 near avdd - 0.6 V} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=Mcp W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l53 lab=o1p}
C {lab_pin.sym} 240 400 0 0 {name=l54 lab=cal_b}
C {lab_pin.sym} 280 370 0 1 {name=l55 lab=capp}
C {lab_pin.sym} 280 400 0 1 {name=l56 lab=avdd}
T {switch} 290 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=Ccal model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l57 lab=capn}
C {lab_pin.sym} 520 430 0 0 {name=l58 lab=capp}
T {about 3 MHz across o1 in cal mode, equalised at each trial} 550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=Mic_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l59 lab=cal_b}
C {lab_pin.sym} 760 400 0 0 {name=l60 lab=cal}
C {lab_pin.sym} 800 430 0 1 {name=l61 lab=avss}
C {lab_pin.sym} 800 400 0 1 {name=l62 lab=avss}
T {cal inverter} 810 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=Mic_p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l63 lab=cal_b}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=cal}
C {lab_pin.sym} 1060 370 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} 1060 400 0 1 {name=l66 lab=avdd}
T {cal inverter} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mon1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l87 lab=x1}
C {lab_pin.sym} -20 800 0 0 {name=l88 lab=o3}
C {lab_pin.sym} 20 830 0 1 {name=l89 lab=avss}
C {lab_pin.sym} 20 800 0 1 {name=l90 lab=avss}
T {min inverter} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=Mop1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 830 0 1 {name=l91 lab=x1}
C {lab_pin.sym} 240 800 0 0 {name=l92 lab=o3}
C {lab_pin.sym} 280 770 0 1 {name=l93 lab=avdd}
C {lab_pin.sym} 280 800 0 1 {name=l94 lab=avdd}
T {strong p, trips near balanced o3} 290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=Mon2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l95 lab=x2}
C {lab_pin.sym} 500 800 0 0 {name=l96 lab=x1}
C {lab_pin.sym} 540 830 0 1 {name=l97 lab=avss}
C {lab_pin.sym} 540 800 0 1 {name=l98 lab=avss}
T {taper x2} 550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=Mop2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l99 lab=x2}
C {lab_pin.sym} 760 800 0 0 {name=l100 lab=x1}
C {lab_pin.sym} 800 770 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} 800 800 0 1 {name=l102 lab=avdd}
T {p twice n} 810 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=Mon3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l103 lab=dout}
C {lab_pin.sym} 1020 800 0 0 {name=l104 lab=x2}
C {lab_pin.sym} 1060 830 0 1 {name=l105 lab=avss}
C {lab_pin.sym} 1060 800 0 1 {name=l106 lab=avss}
T {output, drives buffer and driver} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=Mop3 W=3.36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l107 lab=dout}
C {lab_pin.sym} 1280 800 0 0 {name=l108 lab=x2}
C {lab_pin.sym} 1320 770 0 1 {name=l109 lab=avdd}
C {lab_pin.sym} 1320 800 0 1 {name=l110 lab=avdd}
T {p twice n} 1330 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=Meq W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l605 lab=capn}
C {lab_pin.sym} 1280 400 0 0 {name=l602 lab=eq_b}
C {lab_pin.sym} 1320 370 0 1 {name=l606 lab=capp}
C {lab_pin.sym} 1320 400 0 1 {name=l604 lab=avdd}
T {lvt equaliser, shorts the cal capacitor within the first cycle} 1330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=Mie_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l607 lab=eq_b}
C {lab_pin.sym} 1540 400 0 0 {name=l608 lab=eq}
C {lab_pin.sym} 1580 430 0 1 {name=l609 lab=avss}
C {lab_pin.sym} 1580 400 0 1 {name=l610 lab=avss}
T {eq inverter} 1590 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 400 0 0 {name=Mie_p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 430 0 1 {name=l615 lab=eq_b}
C {lab_pin.sym} 1800 400 0 0 {name=l612 lab=eq}
C {lab_pin.sym} 1840 370 0 1 {name=l616 lab=avdd}
C {lab_pin.sym} 1840 400 0 1 {name=l614 lab=avdd}
T {eq inverter} 1850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -200 0 0 {name=Cbs model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -230 0 0 {name=l701 lab=rs_bot}
C {lab_pin.sym} 1040 -170 0 0 {name=l702 lab=rs_top}
T {bypass, the edge reaches the pair unfiltered} 1070 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=Cbr model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l703 lab=rr_bot}
C {lab_pin.sym} 1300 -170 0 0 {name=l704 lab=rr_top}
T {matched bypass, holds the reference} 1330 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3 W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l801 lab=o2n}
C {lab_pin.sym} -20 600 0 0 {name=l802 lab=o1p}
C {lab_pin.sym} 20 630 0 1 {name=l803 lab=tail2}
C {lab_pin.sym} 20 600 0 1 {name=l804 lab=avss}
T {second pair, its offset divided by the first gain} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M4 W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l805 lab=o2p}
C {lab_pin.sym} 240 600 0 0 {name=l806 lab=o1n}
C {lab_pin.sym} 280 630 0 1 {name=l807 lab=tail2}
C {lab_pin.sym} 280 600 0 1 {name=l808 lab=avss}
T {second pair} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=Mt2 W=48 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l809 lab=tail2}
C {lab_pin.sym} 500 600 0 0 {name=l810 lab=vbn}
C {lab_pin.sym} 540 630 0 1 {name=l811 lab=avss}
C {lab_pin.sym} 540 600 0 1 {name=l812 lab=avss}
T {8 units, 40 uA} 550 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 600 0 0 {name=R2n L=21.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 570 0 0 {name=l813 lab=avdd}
C {lab_pin.sym} 780 630 0 0 {name=l814 lab=o2n}
C {lab_pin.sym} 760 600 0 0 {name=l815 lab=avss}
T {10 kohm, swing limited to 0.4 V so it recovers fast} 810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 600 0 0 {name=R2p L=21.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 570 0 0 {name=l816 lab=avdd}
C {lab_pin.sym} 1040 630 0 0 {name=l817 lab=o2p}
C {lab_pin.sym} 1020 600 0 0 {name=l818 lab=avss}
T {matched load} 1070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M7 W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l819 lab=o3}
C {lab_pin.sym} -20 700 0 0 {name=l820 lab=o2p}
C {lab_pin.sym} 20 730 0 1 {name=l821 lab=tail3}
C {lab_pin.sym} 20 700 0 1 {name=l822 lab=avss}
T {third pair, to one side} 30 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 700 0 0 {name=M8 W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 670 0 1 {name=l823 lab=o3m}
C {lab_pin.sym} 240 700 0 0 {name=l824 lab=o2n}
C {lab_pin.sym} 280 730 0 1 {name=l825 lab=tail3}
C {lab_pin.sym} 280 700 0 1 {name=l826 lab=avss}
T {third pair} 290 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=Mt3 W=48 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l827 lab=tail3}
C {lab_pin.sym} 500 700 0 0 {name=l828 lab=vbn}
C {lab_pin.sym} 540 730 0 1 {name=l829 lab=avss}
C {lab_pin.sym} 540 700 0 1 {name=l830 lab=avss}
T {8 units, 40 uA, fast slew of o3} 550 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 700 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 730 0 1 {name=l835 lab=o3m}
C {lab_pin.sym} 760 700 0 0 {name=l832 lab=o3m}
C {lab_pin.sym} 800 670 0 1 {name=l836 lab=avdd}
C {lab_pin.sym} 800 700 0 1 {name=l834 lab=avdd}
T {lvt mirror, keeps m8 saturated} 810 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 700 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l841 lab=o3}
C {lab_pin.sym} 1020 700 0 0 {name=l838 lab=o3m}
C {lab_pin.sym} 1060 670 0 1 {name=l842 lab=avdd}
C {lab_pin.sym} 1060 700 0 1 {name=l840 lab=avdd}
T {mirror out} 1070 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -200 0 0 {name=Cdr model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 0 {name=l901 lab=rr_bot}
C {lab_pin.sym} 1560 -170 0 0 {name=l902 lab=avss}
T {holds the reference against kickback} 1590 -160 0 0 0.2 0.2 {}
