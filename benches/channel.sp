flotac channel: power-up, calibration with the logic, an 8 fC and a 2 fC hit, in its package

.include ../spice/flotac_channel.spice
.include ../spice/flotac_package.spice
.include ../spice/flotac_logic.spice

.param cdet=6e-12
.param thr=18
.param tclk=25n
.param trelease=2.2u
.param thit=4.0u
.param tlate=4.3u
.param trepeat=1u
.param ipeak={2*8e-15/1.2n}
.param ipeak_late={2*2e-15/1.2n}

* board supplies ramp up over 200 ns, bench current with them
Vavdd avdd_board 0 pwl(0 0 200n {vdd})
Vdvdd dvdd_board 0 pwl(0 0 200n {vdd})
Ibias avdd_board ibias pwl(0 0 200n 20u)
Cbias ibias 0 10p

* sensor: an 8 fC and a 2 fC triangle drawn out of the pad, its capacitance to the board's ground;
* both hits are repeated with the driver disabled 1 us later, as the reference for the ring
Isensor in 0 pwl(0 0 {thit} 0 {thit+0.6n} {ipeak} {thit+1.2n} 0
+ {tlate} 0 {tlate+0.6n} {ipeak_late} {tlate+1.2n} 0
+ {thit+trepeat} 0 {thit+trepeat+0.6n} {ipeak} {thit+trepeat+1.2n} 0
+ {tlate+trepeat} 0 {tlate+trepeat+0.6n} {ipeak_late} {tlate+trepeat+1.2n} 0)
Cdet in 0 {cdet}
Vmark mark 0 pwl(0 0 {thit} 0 {thit+10p} 1 {tlate} 1 {tlate+10p} 2)
Vreference reference 0 pwl(0 0 {thit+trepeat} 0 {thit+trepeat+10p} 1 {tlate+trepeat} 1
+ {tlate+trepeat+10p} 2)

* clock and reset through 50 ohm with 200 ps edges; the clock runs from half a cycle before reset
* release until calibration has had 66 cycles, because the logic draws no supply current here and
* an idle clock would only add time steps
Vclk clk_src 0 pulse(0 {vdd} {trelease-12.5n} 200p 200p {tclk/2-200p} {tclk} 67)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+200p} {vdd})
Rrst rst_src rst_n 50

* threshold pins, thr steps above the calibrated trip: two steps below the least thr_2fc that the
* frontend bench finds over the locked corners (20 at ss_hot, core extracted), so that the 2 fC hit
* fires at every corner and is not decided by its last step; in charge that is 1.5 fC at tt (24 steps
* for 2 fC) and 1.3 fC at ff_cold (28)
Vthr5 thr5 0 {vdd*floor(thr/32)}
Vthr4 thr4 0 {vdd*(floor(thr/16)-2*floor(thr/32))}
Vthr3 thr3 0 {vdd*(floor(thr/8)-2*floor(thr/16))}
Vthr2 thr2 0 {vdd*(floor(thr/4)-2*floor(thr/8))}
Vthr1 thr1 0 {vdd*(floor(thr/2)-2*floor(thr/4))}
Vthr0 thr0 0 {vdd*(thr-2*floor(thr/2))}

Xlogic dvdd_board 0 clk rst_n comp thr5 thr4 thr3 thr2 thr1 thr0 d6 d5 d4 d3 d2 d1 d0 cal eq done err
+ flotac_logic
* the driver follows done until the repeats, through a kit gate on the board's supply
Vgate gate 0 pwl(0 {vdd} {thit+trepeat-100n} {vdd} {thit+trepeat-100n+200p} 0)
Xgate_en done gate 0 0 dvdd_board dvdd_board en_board sky130_fd_sc_hd__and2_1
Ren en_board en 50

Xchannel avdd avss dvdd dvss in ibias d6 d5 d4 d3 d2 d1 d0 cal eq en comp hit_out flotac_channel
Xpackage 0 avdd_board dvdd_board avdd avss dvdd dvss hit_out hit_board flotac_package
Cpad hit_board 0 5p

* time step, from breakpoint-only sources, the same for a hit and its repeat: every 72 ps from
* 0.1 ns before a hit to 4 ns after it, and every 18 ps from 2 to 4 ns after a 2 fC hit, over its
* decision, which sets the ring; every 500 ps to 30 ns, through the rising output edge, then every
* 2 ns to 80 ns; the 8 fC hits keep 500 ps to 60 ns, through the whole output pulse, because the
* 2 fC hit starts from what the first one leaves
Vfine fine 0 pulse(0 1 {thit-0.1n} 72p 72p 72p 288p 15)
Rfine fine 0 1k
Vpulse pulse 0 pulse(0 1 {thit+4n} 500p 500p 500p 2n 28)
Rpulse pulse 0 1k
Vtail tail 0 pulse(0 1 {thit+60n} 2n 2n 2n 8n 3)
Rtail tail 0 1k
Vfine_late fine_late 0 pulse(0 1 {tlate-0.1n} 72p 72p 72p 288p 7)
Rfine_late fine_late 0 1k
Vdecision_late decision_late 0 pulse(0 1 {tlate+1.988n} 18p 18p 18p 72p 28)
Rdecision_late decision_late 0 1k
Vpulse_late pulse_late 0 pulse(0 1 {tlate+4n} 500p 500p 500p 2n 13)
Rpulse_late pulse_late 0 1k
Vtail_late tail_late 0 pulse(0 1 {tlate+30n} 2n 2n 2n 8n 7)
Rtail_late tail_late 0 1k
Vfine_repeat fine_repeat 0 pulse(0 1 {thit+trepeat-0.1n} 72p 72p 72p 288p 15)
Rfine_repeat fine_repeat 0 1k
Vpulse_repeat pulse_repeat 0 pulse(0 1 {thit+trepeat+4n} 500p 500p 500p 2n 28)
Rpulse_repeat pulse_repeat 0 1k
Vtail_repeat tail_repeat 0 pulse(0 1 {thit+trepeat+60n} 2n 2n 2n 8n 3)
Rtail_repeat tail_repeat 0 1k
Vfine_late_repeat fine_late_repeat 0 pulse(0 1 {tlate+trepeat-0.1n} 72p 72p 72p 288p 7)
Rfine_late_repeat fine_late_repeat 0 1k
Vdecision_late_repeat decision_late_repeat 0 pulse(0 1 {tlate+trepeat+1.988n} 18p 18p 18p 72p 28)
Rdecision_late_repeat decision_late_repeat 0 1k
Vpulse_late_repeat pulse_late_repeat 0 pulse(0 1 {tlate+trepeat+4n} 500p 500p 500p 2n 13)
Rpulse_late_repeat pulse_late_repeat 0 1k
Vtail_late_repeat tail_late_repeat 0 pulse(0 1 {tlate+trepeat+30n} 2n 2n 2n 8n 7)
Rtail_late_repeat tail_late_repeat 0 1k

* klu gives the default solver's figures in about 70 % of its time
.options klu
.tran 1n 5.42u 0 5n
.save v(dvdd_board) v(rst_n) v(done) v(err) v(hit_board) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(thr5) v(thr4) v(thr3) v(thr2) v(thr1) v(thr0) i(Vavdd) i(Vdvdd) v(mark) v(reference) v(xchannel.xfrontend.fe_out) v(xchannel.bl)
+ v(xchannel.xfrontend.rs_bot) v(xchannel.xfrontend.rr_bot)

.control
set wr_singlescale
set wr_vecnames
run
let half = 0.5*maximum(v(dvdd_board))
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_cycles = ceil((t_done - t_release)/25n)
print cal_cycles

meas tran v_err find v(err) at=5.41u
let err = v_err gt half
print err
meas tran v_d6 find v(d6) at=3.95u
meas tran v_d5 find v(d5) at=3.95u
meas tran v_d4 find v(d4) at=3.95u
meas tran v_d3 find v(d3) at=3.95u
meas tran v_d2 find v(d2) at=3.95u
meas tran v_d1 find v(d1) at=3.95u
meas tran v_d0 find v(d0) at=3.95u
let dac_code = 64*(v_d6 gt half) + 32*(v_d5 gt half) + 16*(v_d4 gt half) + 8*(v_d3 gt half) + 4*(v_d2 gt half) + 2*(v_d1 gt half) + (v_d0 gt half)
meas tran v_thr5 find v(thr5) at=3.95u
meas tran v_thr4 find v(thr4) at=3.95u
meas tran v_thr3 find v(thr3) at=3.95u
meas tran v_thr2 find v(thr2) at=3.95u
meas tran v_thr1 find v(thr1) at=3.95u
meas tran v_thr0 find v(thr0) at=3.95u
let threshold = 32*(v_thr5 gt half) + 16*(v_thr4 gt half) + 8*(v_thr3 gt half) + 4*(v_thr2 gt half) + 2*(v_thr1 gt half) + (v_thr0 gt half)
let code = dac_code - threshold
print dac_code threshold code

* quiescent power after calibration, before the hits
meas tran i_avdd avg i(Vavdd) from=3.9u to=3.99u
meas tran i_dvdd avg i(Vdvdd) from=3.9u to=3.99u
let power_mw = -1e3*2*half*(i_avdd + i_dvdd)
print power_mw

* output pulses, time of arrival and ring, by the post script
wrdata pulses.txt v(hit_board) v(mark) v(reference) v(xchannel.xfrontend.fe_out)

* waveforms for the plot
wrdata wave.txt v(xchannel.xfrontend.fe_out) v(xchannel.bl) v(xchannel.xfrontend.rs_bot) v(xchannel.xfrontend.rr_bot) v(hit_board)
.endc
.end
