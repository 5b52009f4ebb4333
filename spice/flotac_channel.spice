.include flotac_frontend.spice

.subckt flotac_channel avdd avss dvdd dvss in ibias d6 d5 d4 d3 d2 d1 d0 cal eq en comp hit_out

Xfrontend avdd avss dvdd dvss in ibias d6 d5 d4 d3 d2 d1 d0 cal eq bl dout flotac_frontend

* comparator to logic, and to the pad
Xbuf_comp dout dvss dvss dvdd dvdd comp sky130_fd_sc_hd__buf_2
Xbuf_en en dvss dvss dvdd dvdd en_buf sky130_fd_sc_hd__buf_2
Xdrv dvdd dvss dout en_buf hit_out flotac_drv
Cw_en en_buf dvss 10f

* on-chip decoupling, 29 pF a domain, damped
* each domain sees 1.5 nH of bond wire (one supply pad, two ground pads), and sqrt(1.5 nH / 29 pF)
* is 7.2 ohm, so the series poly (48 ohm a square) is 30 um wide and 4.5 um long
XCdec_a avdd dec_a sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=16 m=16
XRdec_a dec_a avss sky130_fd_pr__res_generic_po W=30 L=4.5 mult=1
XCdec_d dvdd dec_d sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=16 m=16
XRdec_d dec_d dvss sky130_fd_pr__res_generic_po W=30 L=4.5 mult=1

.ends flotac_channel
