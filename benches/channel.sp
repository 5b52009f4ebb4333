flotac channel: power-up, calibration with the logic, one 8 fC hit

.include ../spice/flotac_channel.spice
.include ../spice/flotac_logic.spice

.param cdet=6e-12
.param qhit=8e-15
.param thr=40
.param tclk=25n
.param trelease=2.2u
.param thit=4.0u
.param ipeak={2*qhit/1.2n}

* supplies ramp up over 200 ns
Vavdd avdd 0 pwl(0 0 200n {vdd})
Vdvdd dvdd 0 pwl(0 0 200n {vdd})

* bench current, 20 uA with 10 pF beside it
Ibias avdd ibias pwl(0 0 200n 20u)
Cbias ibias 0 10p

* sensor: triangular current drawn out of the pad, detector capacitance beside it
Isensor in 0 pwl(0 0 {thit} 0 {thit+0.6n} {ipeak} {thit+1.2n} 0)
Cdet in 0 {cdet}
Vmark mark 0 pwl(0 0 {thit} 0 {thit+10p} 1)

* clock and reset through 50 ohm with 200 ps edges
Vclk clk_src 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+200p} {vdd})
Rrst rst_src rst_n 50

* threshold pins for 2 fC
Vthr5 thr5 0 {vdd*floor(thr/32)}
Vthr4 thr4 0 {vdd*(floor(thr/16)-2*floor(thr/32))}
Vthr3 thr3 0 {vdd*(floor(thr/8)-2*floor(thr/16))}
Vthr2 thr2 0 {vdd*(floor(thr/4)-2*floor(thr/8))}
Vthr1 thr1 0 {vdd*(floor(thr/2)-2*floor(thr/4))}
Vthr0 thr0 0 {vdd*(thr-2*floor(thr/2))}

Xlogic dvdd 0 clk rst_n comp thr5 thr4 thr3 thr2 thr1 thr0 d6 d5 d4 d3 d2 d1 d0 cal eq done err
+ flotac_logic
Xchannel avdd 0 dvdd 0 in ibias d6 d5 d4 d3 d2 d1 d0 cal eq done comp hit_out flotac_channel
Cpad hit_out 0 5p

.tran 200p 4.4u
.save v(dvdd) v(rst_n) v(done) v(err) v(hit_out) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(Vavdd) i(Vdvdd) v(mark)
+ v(xchannel.xfrontend.fe_out) v(xchannel.bl) v(xchannel.xfrontend.rs_bot) v(xchannel.xfrontend.rr_bot) v(cal) v(comp) v(in)

.control
set wr_singlescale
set wr_vecnames
run
let half = 0.5*maximum(v(dvdd))
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_cycles = ceil((t_done - t_release)/25n)
print cal_cycles

meas tran v_err find v(err) at=4.39u
let err = v_err gt half
print err
meas tran v_d6 find v(d6) at=3.9u
meas tran v_d5 find v(d5) at=3.9u
meas tran v_d4 find v(d4) at=3.9u
meas tran v_d3 find v(d3) at=3.9u
meas tran v_d2 find v(d2) at=3.9u
meas tran v_d1 find v(d1) at=3.9u
meas tran v_d0 find v(d0) at=3.9u
let dac_code = 64*(v_d6 gt half) + 32*(v_d5 gt half) + 16*(v_d4 gt half) + 8*(v_d3 gt half) + 4*(v_d2 gt half) + 2*(v_d1 gt half) + (v_d0 gt half)
* the threshold pins hold 40 (2 fC)
let code = dac_code - 40
print dac_code code

* quiescent power after calibration, before the hit
meas tran i_avdd avg i(Vavdd) from=3.6u to=3.95u
meas tran i_dvdd avg i(Vdvdd) from=3.6u to=3.95u
let power_mw = -1e3*2*half*(i_avdd + i_dvdd)
print power_mw

* output pulses and time of arrival, counted by the post script
wrdata pulses.txt v(hit_out) v(mark)

* waveforms for the plot
wrdata wave.txt v(xchannel.xfrontend.fe_out) v(xchannel.bl) v(xchannel.xfrontend.rs_bot) v(xchannel.xfrontend.rr_bot) v(hit_out)
.endc
.end
