flotac power by block: the channel after calibration with no hit, each block on its own supply

.param code=50

* one supply a block, all at the channel's supply
vtia vdd_tia 0 {vdd}
vsf vdd_sf 0 {vdd}
vdisc vdd_disc 0 {vdd}
vdac vdd_dac 0 {vdd}
vbias vdd_bias 0 {vdd}
vdrv vdd_drv 0 {vdd}
vbuf vdd_buf 0 {vdd}
* the baseline has no supply pin, so its ground leg is measured instead
vbaseline baseline_return 0 0

* bench current from the bias block's supply, as it is from avdd in the channel bench
ib vdd_bias ibias dc 20u
cb vdd_bias ibias 10p
cdet in 0 6p

* calibrated code (trip code 32 at tt plus the channel bench's 18 steps), cal and eq low, driver on
vd6 d6 0 {vdd*floor(code/64)}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vcal cal 0 0
veq eq 0 0
ven en 0 {vdd}

* front end, as spice/flotac_frontend.spice wires it; wire loads carry no dc current and are left out
xbias vdd_bias 0 ibias vbp_tia vcas vbn_sf vbp_disc vbn_disc vbn_dac flotac_bias
xtia vdd_tia 0 in gain fe_out vbp_tia vcas flotac_tia
xsf vdd_sf 0 gain fe_out vbn_sf flotac_sf
xbaseline fe_out bl baseline_return flotac_baseline
xdisc vdd_disc 0 fe_out bl cal_buf eq_buf vbp_disc vbn_disc rs_top rs_bot rr_top rr_bot dout flotac_disc
xdac vdd_dac 0 vbn_dac d6_buf d5_buf d4_buf d3_buf d2_buf d1_buf d0_buf rs_top rs_bot rr_top rr_bot
+ flotac_dac

* kit buffers of the front end and the channel
xbuf_d6 d6 0 0 vdd_buf vdd_buf d6_buf sky130_fd_sc_hd__buf_2
xbuf_d5 d5 0 0 vdd_buf vdd_buf d5_buf sky130_fd_sc_hd__buf_2
xbuf_d4 d4 0 0 vdd_buf vdd_buf d4_buf sky130_fd_sc_hd__buf_2
xbuf_d3 d3 0 0 vdd_buf vdd_buf d3_buf sky130_fd_sc_hd__buf_2
xbuf_d2 d2 0 0 vdd_buf vdd_buf d2_buf sky130_fd_sc_hd__buf_2
xbuf_d1 d1 0 0 vdd_buf vdd_buf d1_buf sky130_fd_sc_hd__buf_2
xbuf_d0 d0 0 0 vdd_buf vdd_buf d0_buf sky130_fd_sc_hd__buf_2
xbuf_cal cal 0 0 vdd_buf vdd_buf cal_buf sky130_fd_sc_hd__buf_2
xbuf_eq eq 0 0 vdd_buf vdd_buf eq_buf sky130_fd_sc_hd__buf_2
xbuf_comp dout 0 0 vdd_buf vdd_buf comp sky130_fd_sc_hd__buf_2
xbuf_en en 0 0 vdd_buf vdd_buf en_buf sky130_fd_sc_hd__buf_2

* driver into the pad
xdrv vdd_drv 0 dout en_buf hit_out flotac_drv
ccomp comp 0 5f
cpad hit_out 0 5p

.control
set num_threads=1
* idle current from a transient, so that no latch is left where a failed operating point put it
tran 1n 300n
meas tran supply find v(vdd_tia) at=300n
meas tran i_tia avg i(vtia) from=200n to=300n
meas tran i_sf avg i(vsf) from=200n to=300n
meas tran i_baseline avg i(vbaseline) from=200n to=300n
meas tran i_disc avg i(vdisc) from=200n to=300n
meas tran i_dac avg i(vdac) from=200n to=300n
meas tran i_bias avg i(vbias) from=200n to=300n
meas tran i_drv avg i(vdrv) from=200n to=300n
meas tran i_buf avg i(vbuf) from=200n to=300n
meas tran fe_level find v(fe_out) at=300n
meas tran bl_level find v(bl) at=300n
meas tran comp_level find v(comp) at=300n
meas tran hit_level find v(hit_out) at=300n

* currents into each block, powers from its supply
let tia_ua = -1e6 * i_tia
let sf_ua = -1e6 * i_sf
let baseline_ua = 1e6 * i_baseline
let disc_ua = -1e6 * i_disc
let dac_ua = -1e6 * i_dac
let bias_ua = -1e6 * i_bias
let drv_ua = -1e6 * i_drv
let buf_ua = -1e6 * i_buf
let tia_mw = 1e-3 * supply * tia_ua
let sf_mw = 1e-3 * supply * sf_ua
let baseline_mw = 0
let disc_mw = 1e-3 * supply * disc_ua
let dac_mw = 1e-3 * supply * dac_ua
let bias_mw = 1e-3 * supply * bias_ua
let drv_mw = 1e-3 * supply * drv_ua
let buf_mw = 1e-3 * supply * buf_ua
let sum_mw = tia_mw + sf_mw + disc_mw + dac_mw + bias_mw + drv_mw + buf_mw
let fe_mv = 1e3 * fe_level
let bl_mv = 1e3 * bl_level
let comp_v = comp_level
let hit_v = hit_level
echo "tia_ua = $&tia_ua"
echo "sf_ua = $&sf_ua"
echo "baseline_ua = $&baseline_ua"
echo "disc_ua = $&disc_ua"
echo "dac_ua = $&dac_ua"
echo "bias_ua = $&bias_ua"
echo "drv_ua = $&drv_ua"
echo "buf_ua = $&buf_ua"
echo "tia_mw = $&tia_mw"
echo "sf_mw = $&sf_mw"
echo "baseline_mw = $&baseline_mw"
echo "disc_mw = $&disc_mw"
echo "dac_mw = $&dac_mw"
echo "bias_mw = $&bias_mw"
echo "drv_mw = $&drv_mw"
echo "buf_mw = $&buf_mw"
echo "sum_mw = $&sum_mw"
echo "fe_mv = $&fe_mv"
echo "bl_mv = $&bl_mv"
echo "comp_v = $&comp_v"
echo "hit_v = $&hit_v"
.endc
.end
