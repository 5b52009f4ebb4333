flotac model, discriminator with its dac and bias: dc trips and step delays to comp
.include "@HEADER@"
.include "@NETLIST@"

vdd avdd 0 {vdd}
vss avss 0 0
vdvdd dvdd 0 {vdd}
vdvss dvss 0 0
ib avdd ibias dc 20u
cb avdd ibias 10p

xbias avdd avss ibias vbp_tia vcas vbn_sf vbp_disc vbn_disc vbn_dac flotac_bias
xdisc avdd avss sig bl cal_buf eq_buf vbp_disc vbn_disc rs_top rs_bot rr_top rr_bot dout flotac_disc
xdac avdd avss vbn_dac d6_buf d5_buf d4_buf d3_buf d2_buf d1_buf d0_buf rs_top rs_bot rr_top rr_bot
+ flotac_dac
xbuf_comp dout dvss dvss dvdd dvdd comp sky130_fd_sc_hd__buf_2
ccomp comp dvss 5f

* sig from a bench source through the follower's output resistance, at the front end's level;
* bl through the baseline itself from a quiet copy of that level
vsig sig_source 0 dc @LEVEL@ pwl(0 @LEVEL@ 1 @LEVEL@)
rsig sig_source sig @RSOURCE@
vbase base 0 dc @LEVEL@
xbaseline base bl avss flotac_baseline

* code, cal and eq through kit buffers as in the front end
xbuf_d6 d6 dvss dvss dvdd dvdd d6_buf sky130_fd_sc_hd__buf_2
xbuf_d5 d5 dvss dvss dvdd dvdd d5_buf sky130_fd_sc_hd__buf_2
xbuf_d4 d4 dvss dvss dvdd dvdd d4_buf sky130_fd_sc_hd__buf_2
xbuf_d3 d3 dvss dvss dvdd dvdd d3_buf sky130_fd_sc_hd__buf_2
xbuf_d2 d2 dvss dvss dvdd dvdd d2_buf sky130_fd_sc_hd__buf_2
xbuf_d1 d1 dvss dvss dvdd dvdd d1_buf sky130_fd_sc_hd__buf_2
xbuf_d0 d0 dvss dvss dvdd dvdd d0_buf sky130_fd_sc_hd__buf_2
xbuf_cal cal dvss dvss dvdd dvdd cal_buf sky130_fd_sc_hd__buf_2
xbuf_eq eq dvss dvss dvdd dvdd eq_buf sky130_fd_sc_hd__buf_2
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vcal cal 0 0
veq eq 0 dc 0 pwl(0 0 1 0)

* wire loads as in the front end
cw_sig sig avss 25f
cw_bl bl avss 15f
cw_rs_top rs_top avss 20f
cw_rs_bot rs_bot avss 20f
cw_rr_top rr_top avss 20f
cw_rr_bot rr_bot avss 20f
cw_dout dout avss 15f
cw_cal cal_buf dvss 20f
cw_eq eq_buf dvss 20f
cw_d6 d6_buf dvss 20f
cw_d5 d5_buf dvss 20f
cw_d4 d4_buf dvss 20f
cw_d3 d3_buf dvss 20f
cw_d2 d2_buf dvss 20f
cw_d1 d1_buf dvss 20f
cw_d0 d0_buf dvss 20f
cw_vbias_disc vbp_disc avss 30f
cw_vbias_dac vbn_dac avss 30f

* no noise analysis here, so the faster KLU solver
.option klu

* the comparator's node voltages from a first operating point, as Newton's starting guess
@NODESET@

.end
