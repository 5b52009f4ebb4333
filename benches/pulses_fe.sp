flotac front-end pulse: one hit of the given charge at fe_out and bl, for the pulse record

.include ../spice/flotac_channel.spice

.param cdet=6e-12
.param charge=8e-15
.param thit=10n
.param ipeak={2*charge/1.2n}
* threshold for 2 fC on the untrimmed trip at tt (trip code 32, thr_2fc 24)
.param code=56

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
ib avdd ibias dc 20u
cb avdd ibias 10p

* sensor: a triangular current drawn out of in
cdet in 0 {cdet}
isens in 0 pwl(0 0 {thit} 0 {thit+0.6n} {ipeak} {thit+1.2n} 0)

* code pins, cal and eq low, driver off
vd6 d6 0 {vdd*floor(code/64)}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vcal cal 0 0
veq eq 0 0
ven en 0 0

xchannel avdd 0 dvdd 0 in ibias d6 d5 d4 d3 d2 d1 d0 cal eq en comp hit_out flotac_channel
cpad hit_out 0 5p
ccomp comp 0 5f

* time step: breakpoints every 10 ps over the first 8 ns of the hit, 1 ns steps through the
* baseline's recovery
vfine fine 0 pulse(0 1 {thit-0.1n} 10p 10p 10p 40p 200)
rfine fine 0 1k

.tran 1n 300n 0 1n
.save v(xchannel.xfrontend.fe_out) v(xchannel.bl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pulse.txt v(xchannel.xfrontend.fe_out) v(xchannel.bl)
.endc
.end
