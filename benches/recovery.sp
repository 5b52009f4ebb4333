flotac recovery: one 60 fC hit through the channel with the code fixed, in its package

.include ../spice/flotac_channel.spice
.include ../spice/flotac_package.spice

.param cdet=6e-12
.param qhit=60e-15
.param thr=18
* the channel bench's threshold (two steps below the least thr_2fc of the corners) on the trip
* without mismatch
.param code={32+thr}
.param thit=10n
.param trepeat=810n
.param ipeak={2*qhit/1.2n}

* board supplies and bench current
Vavdd avdd_board 0 {vdd}
Vdvdd dvdd_board 0 {vdd}
Ibias avdd_board ibias 20u
Cbias ibias 0 10p

* sensor: a triangular current drawn out of the pad, its capacitance to the board's ground; the hit
* is repeated with the driver disabled once the baseline has recovered (8 time constants), as the
* reference for the ring
Isensor in 0 pwl(0 0 {thit} 0 {thit+0.6n} {ipeak} {thit+1.2n} 0
+ {trepeat} 0 {trepeat+0.6n} {ipeak} {trepeat+1.2n} 0)
Cdet in 0 {cdet}
Vmark mark 0 pwl(0 0 {thit} 0 {thit+10p} 1)
Vreference reference 0 pwl(0 0 {trepeat} 0 {trepeat+10p} 1)

* code pins, cal and eq low
Vd6 d6 0 {vdd*floor(code/64)}
Vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}
Vcal cal 0 0
Veq eq 0 0

* driver enabled after the operating point, so that its output latch starts clear
Ven en_board 0 pwl(0 0 2n 0 2.2n {vdd} {trepeat-100n} {vdd} {trepeat-100n+200p} 0)
Ren en_board en 50

Xchannel avdd avss dvdd dvss in ibias d6 d5 d4 d3 d2 d1 d0 cal eq en comp hit_out flotac_channel
Xpackage 0 avdd_board dvdd_board avdd avss dvdd dvss hit_out hit_board flotac_package
Cpad hit_board 0 5p
Ccomp comp 0 5f

* time step, from breakpoint-only sources, the same for the hit and its repeat: every 18 ps from
* 0.1 ns before the hit to 4 ns after it, every 500 ps to 30 ns, through the rising output edge and
* the latch that completes it, then every 2 ns to 80 ns; the steps before 30 ns and the default
* solver stay as they were, because at ss_cold the ring is set 15 ns after the hit by an event that
* round-off alone moves by 0.2 mV
Vfine fine 0 pulse(0 1 {thit-0.1n} 18p 18p 18p 72p 57)
Rfine fine 0 1k
Vpulse pulse 0 pulse(0 1 {thit+4n} 500p 500p 500p 2n 13)
Rpulse pulse 0 1k
Vtail tail 0 pulse(0 1 {thit+30n} 2n 2n 2n 8n 6)
Rtail tail 0 1k
Vfine_repeat fine_repeat 0 pulse(0 1 {trepeat-0.1n} 18p 18p 18p 72p 57)
Rfine_repeat fine_repeat 0 1k
Vpulse_repeat pulse_repeat 0 pulse(0 1 {trepeat+4n} 500p 500p 500p 2n 13)
Rpulse_repeat pulse_repeat 0 1k
Vtail_repeat tail_repeat 0 pulse(0 1 {trepeat+30n} 2n 2n 2n 8n 6)
Rtail_repeat tail_repeat 0 1k

.tran 1n 895n 0 5n
.save v(mark) v(reference) v(hit_board) v(xchannel.xfrontend.fe_out)

.control
set wr_singlescale
set wr_vecnames
run
meas tran fe_before find v(xchannel.xfrontend.fe_out) at=9.9n
meas tran t_peak max_at v(xchannel.xfrontend.fe_out) from=10n to=30n
let t_settle = t_peak + 25n
meas tran fe_settle find v(xchannel.xfrontend.fe_out) at=$&t_settle
let settle_mv = 1e3*abs(fe_settle - fe_before)
print settle_mv
wrdata pulses.txt v(hit_board) v(mark) v(reference) v(xchannel.xfrontend.fe_out)
.endc
.end
