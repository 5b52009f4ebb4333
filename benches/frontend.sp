flotac front end: 8 fC hit, noise at the comparator input, jitter estimate

.include ../spice/flotac_channel.spice

.param cdet=6e-12 charge=8e-15 thit=20e-9
.param ipeak={2*charge/1.2e-9}
.param code=72

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
ib avdd ibias dc 20u
cb avdd ibias 10p

* sensor: current drawn out of in
cdet in 0 {cdet}
vsens in sensor dc 0
isens sensor 0 dc 0 ac 1 pwl(0 0 {thit} 0 {thit+0.6e-9} {ipeak} {thit+1.2e-9} 0)

* threshold for 2 fC: code 72 is the trip the search finds with no mismatch (32) plus 40 LSB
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

.control
set num_threads=1
op
let vout_op = v(xchannel.xfrontend.gain)
let vs4_op = v(xchannel.xfrontend.xtia.s4)
let vdsat_load = abs(@m.xchannel.xfrontend.xtia.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsupply = v(avdd)
echo "dc: in $&v(in) gain $&v(xchannel.xfrontend.gain) fe_out $&v(xchannel.xfrontend.fe_out) bl $&v(xchannel.bl)"
echo "dc: rs_top $&v(xchannel.xfrontend.rs_top) rs_bot $&v(xchannel.xfrontend.rs_bot) rr_top $&v(xchannel.xfrontend.rr_top) rr_bot $&v(xchannel.xfrontend.rr_bot)"
echo "dc: supply current $&i(vavdd)"

* noise at the comparator input, then in cal mode over the decision band
noise v(xchannel.xfrontend.rs_bot, xchannel.xfrontend.rr_bot) isens dec 20 1k 10g
setplot noise2
let noise_v = onoise_total
alter vcal dc = $&op1.vsupply
noise v(xchannel.xfrontend.rs_bot, xchannel.xfrontend.rr_bot) isens lin 200 1.6meg 10meg
setplot noise4
let noise_cal_v = onoise_total
alter vcal dc = 0

* measurement windows follow thit
tran 5p 60n
let fe = v(xchannel.xfrontend.fe_out)
let diff = v(xchannel.xfrontend.rs_bot) - v(xchannel.xfrontend.rr_bot)
meas tran hit_charge integ i(vsens) from=19n to=23n
meas tran base find fe at=19n
meas tran peak max fe from=20n to=40n
let amp = peak - base
let l10 = base + 0.1 * amp
let l90 = base + 0.9 * amp
meas tran t10 when fe=l10 rise=1 from=20n
meas tran t90 when fe=l90 rise=1 from=20n
meas tran threshold_time when diff=0 rise=1 from=20n
let slopev = deriv(diff)
meas tran slope find slopev at=threshold_time
let vds_load = v(xchannel.xfrontend.xtia.s4) - v(xchannel.xfrontend.gain)
meas tran load_vds_min min vds_load from=20n to=40n
let rise_ns = (t90 - t10) * 1e9
let amp_mv = amp * 1e3
let gain_mv_fc = amp_mv / (hit_charge * 1e15)
let headroom_mv = (load_vds_min - op1.vdsat_load) * 1e3
let noise_uv = noise2.noise_v * 1e6
let noise_cal_uv = noise4.noise_cal_v * 1e6
let slope_mv_ns = slope * 1e-6
* jitter is an estimate: .noise-integrated noise over the slope at the threshold crossing
let jitter_ps = noise2.noise_v / slope * 1e12
echo "rise_ns = $&rise_ns"
echo "amp_mv = $&amp_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "headroom_mv = $&headroom_mv"
echo "noise_uv = $&noise_uv"
echo "noise_cal_uv = $&noise_cal_uv"
echo "slope_mv_ns = $&slope_mv_ns"
echo "jitter_ps = $&jitter_ps"
.endc
.end
