.subckt flotac_frontend avdd avss dvdd dvss in ibias d6 d5 d4 d3 d2 d1 d0 cal eq bl dout

* front end
Xbias avdd avss ibias vbp_tia vcas vbn_sf vbp_disc vbn_disc vbn_dac flotac_bias
Xtia avdd avss in gain fe_out vbp_tia vcas flotac_tia
Xsf avdd avss gain fe_out vbn_sf flotac_sf
Xbaseline fe_out bl avss flotac_baseline

* discriminator and threshold dac
Xdisc avdd avss fe_out bl cal_buf eq_buf vbp_disc vbn_disc rs_top rs_bot rr_top rr_bot dout flotac_disc
Xdac avdd avss vbn_dac d6_buf d5_buf d4_buf d3_buf d2_buf d1_buf d0_buf rs_top rs_bot rr_top rr_bot
+ flotac_dac

* code and cal buffers
Xbuf_d6 d6 dvss dvss dvdd dvdd d6_buf sky130_fd_sc_hd__buf_2
Xbuf_d5 d5 dvss dvss dvdd dvdd d5_buf sky130_fd_sc_hd__buf_2
Xbuf_d4 d4 dvss dvss dvdd dvdd d4_buf sky130_fd_sc_hd__buf_2
Xbuf_d3 d3 dvss dvss dvdd dvdd d3_buf sky130_fd_sc_hd__buf_2
Xbuf_d2 d2 dvss dvss dvdd dvdd d2_buf sky130_fd_sc_hd__buf_2
Xbuf_d1 d1 dvss dvss dvdd dvdd d1_buf sky130_fd_sc_hd__buf_2
Xbuf_d0 d0 dvss dvss dvdd dvdd d0_buf sky130_fd_sc_hd__buf_2
Xbuf_cal cal dvss dvss dvdd dvdd cal_buf sky130_fd_sc_hd__buf_2
Xbuf_eq eq dvss dvss dvdd dvdd eq_buf sky130_fd_sc_hd__buf_2

* estimated wire loads between cells
Cw_fe_out fe_out avss 25f
Cw_bl bl avss 15f
Cw_rs_top rs_top avss 20f
Cw_rs_bot rs_bot avss 20f
Cw_rr_top rr_top avss 20f
Cw_rr_bot rr_bot avss 20f
Cw_dout dout avss 15f
Cw_cal cal_buf dvss 20f
Cw_eq eq_buf dvss 20f
Cw_d6 d6_buf dvss 20f
Cw_d5 d5_buf dvss 20f
Cw_d4 d4_buf dvss 20f
Cw_d3 d3_buf dvss 20f
Cw_d2 d2_buf dvss 20f
Cw_d1 d1_buf dvss 20f
Cw_d0 d0_buf dvss 20f
Cw_vbias_tia vbp_tia avss 30f
Cw_vbias_disc vbp_disc avss 30f
Cw_vbias_dac vbn_dac avss 30f

.ends flotac_frontend
