flotac recovery: one 60 fC hit through the channel with the threshold fixed for 2 fC

.include ../spice/flotac_channel.spice

.param cdet=6e-12
.param qhit=60e-15
.param code=72
.param thit=300n
.param ipeak={2*qhit/1.2n}

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Ibias avdd ibias 20u
Cbias ibias 0 10p

Isensor in 0 pwl(0 0 {thit} 0 {thit+0.6n} {ipeak} {thit+1.2n} 0)
Cdet in 0 {cdet}
Vmark mark 0 pwl(0 0 {thit} 0 {thit+10p} 1)

* code for 2 fC above the untrimmed trip, cal low, driver enabled
Vd6 d6 0 {vdd*floor(code/64)}
Vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}
Vcal cal 0 0
Veq eq 0 0
Ven en 0 {vdd}

Xchannel avdd 0 dvdd 0 in ibias d6 d5 d4 d3 d2 d1 d0 cal eq en comp hit_out flotac_channel
Cpad hit_out 0 5p
Ccomp comp 0 5f

.tran 20p 600n
.save v(xchannel.xfrontend.fe_out) v(hit_out) v(mark)

.control
set wr_singlescale
set wr_vecnames
run
meas tran fe_before find v(xchannel.xfrontend.fe_out) at=299n
meas tran t_peak max_at v(xchannel.xfrontend.fe_out) from=300n to=400n
let t_settle = t_peak + 25n
meas tran fe_settle find v(xchannel.xfrontend.fe_out) at=$&t_settle
let settle_mv = 1e3*abs(fe_settle - fe_before)
print settle_mv
wrdata pulses.txt v(hit_out) v(mark)
.endc
.end
