flotac front end: calibrated trip, threshold for 2 fC, timed hit (8 fC), jitter estimate at the comparator

.include ../spice/flotac_channel.spice

.param cdet=6e-12
.param charge=8e-15

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
ib avdd ibias dc 20u
cb avdd ibias 10p

* sensor: current drawn out of in, the pulse shape is set by the control section
cdet in 0 {cdet}
vsens in sensor dc 0
isens sensor 0 dc 0 ac 1 pwl(0 0 1 0)
* the timed hit's charge, read once from the operating point
vcharge charge 0 {charge}

* code bits, cal and eq from the control section
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vcal cal 0 0
veq eq 0 0
ven en 0 0

xchannel avdd 0 dvdd 0 in ibias d6 d5 d4 d3 d2 d1 d0 cal eq en comp hit_out flotac_channel
cpad hit_out 0 5p
ccomp comp 0 5f

* saturation probes: copies of the tia load and the comparator tail held at their terminal voltages,
* so that vdsat is read the same way from schematic and extracted cells
eload_gate load_gate 0 xchannel.xfrontend.vbp_tia 0 1
eload_source load_source 0 xchannel.xfrontend.xtia.s4 0 1
eload_drain load_drain 0 xchannel.xfrontend.gain 0 1
xprobe_load load_drain load_gate load_source avdd sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=16
etail_gate tail_gate 0 xchannel.xfrontend.vbn_disc 0 1
etail_drain tail_drain 0 xchannel.xfrontend.xdisc.tail1 0 1
xprobe_tail tail_drain tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=96 nf=16

* breakpoints for the time step of the timed hit, set by the control section
vfine fine 0 pulse(0 1 1 40p 40p 40p 160p 1)
rfine fine 0 1k

.control
set num_threads=1
setplot const
let vsupply = @vavdd[dc]
let half = 0.5 * vsupply
let highest = 0
let bit = 32
let code = 0
let rest = 0
let weight = 0
let level = 0
let trip_code = 0
let thr = 0
let fires_low = -1
let fails_high = 64
let trial = 0
let guess = -1
let thr_2fc = 0
let vdsat_load = 0
let vdsat_tail = 0
let gain_first = 0
let noise_o1 = 0
let noise_in = 0
let noise_cal = 0
let start = 1e-9
let peak_2fc = 2 * 2e-15 / 1.2e-9
let peak_hit = 2 * @vcharge[dc] / 1.2e-9

* noiseless search on dc points in cal mode, by the calibration rule
alter vcal dc = $&vsupply
while bit ge 1
  let code = highest + bit
  let rest = code
  let weight = 64
  foreach pin vd6 vd5 vd4 vd3 vd2 vd1 vd0
    let level = vsupply * floor(rest / weight)
    alter $pin dc = $&level
    let rest = rest - weight * floor(rest / weight)
    let weight = weight / 2
  end
  op
  if v(comp) gt half
    let const.highest = const.code
  end
  destroy all
  setplot const
  let bit = floor(bit / 2)
end
let trip_code = highest + 1
alter vcal dc = 0

* threshold for 2 fC: the largest step count above the trip at which a 2 fC hit still fires
* the trials start the hit after 1 ns, since each starts from its own operating point
* the first trial halves the range; its peak at the comparator input, less the 4 mV or so that
* the comparator needs, places the second, then single steps from there, and halving after three
alter @isens[pwl] = [ 0 0 1e-9 0 1.6e-9 $&peak_2fc 2.2e-9 0 ]
while fails_high - fires_low gt 1
  let thr = floor((fires_low + fails_high) / 2)
  if guess gt fires_low & guess lt fails_high
    let thr = guess
  end
  let rest = trip_code + thr
  let weight = 64
  foreach pin vd6 vd5 vd4 vd3 vd2 vd1 vd0
    let level = vsupply * floor(rest / weight)
    alter $pin dc = $&level
    let rest = rest - weight * floor(rest / weight)
    let weight = weight / 2
  end
  * steps of at most 100 ps; the trial ends once comp fires (logged as an interrupted run)
  stop when v(comp) > $&half
  tran 20p 11n 0 100p
  delete all
  let fired = vecmax(v(comp)) gt half
  if fired
    let const.fires_low = const.thr
  else
    let const.fails_high = const.thr
  end
  let const.guess = -1
  if trial eq 0
    * the comparator input is near zero at the trip, so its level here gives the step size
    let diff = v(xchannel.xfrontend.rs_bot) - v(xchannel.xfrontend.rr_bot)
    let const.guess = ceil(thr + (vecmax(diff) - 4e-3) * thr / (0 - diff[0])) - 1
  end
  if trial gt 0 & trial lt 4
    let const.guess = thr + 2 * fired - 1
  end
  let const.trial = trial + 1
  destroy all
  setplot const
end
let thr_2fc = fires_low
if thr_2fc lt 0
  echo "error: a 2 fC hit does not fire at the trip itself"
  quit 1
end

* threshold for 2 fC above the calibrated trip
let rest = trip_code + thr_2fc
let weight = 64
foreach pin vd6 vd5 vd4 vd3 vd2 vd1 vd0
  let level = vsupply * floor(rest / weight)
  alter $pin dc = $&level
  let rest = rest - weight * floor(rest / weight)
  let weight = weight / 2
end
alter @isens[pwl] = [ 0 0 1 0 ]

* first-stage gain in its flat band; vdsat of the probes at the operating point of the ac run
ac lin 1 1meg 1meg
let const.gain_first = abs(v(xchannel.xfrontend.xdisc.o1p) - v(xchannel.xfrontend.xdisc.o1n)) / abs(v(xchannel.xfrontend.rs_bot) - v(xchannel.xfrontend.rr_bot))
let const.vdsat_load = abs(@m.xprobe_load.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let const.vdsat_tail = @m.xprobe_tail.msky130_fd_pr__nfet_01v8[vdsat]
destroy all

* noise at the first stage's output and at the comparator input
noise v(xchannel.xfrontend.xdisc.o1p, xchannel.xfrontend.xdisc.o1n) isens dec 20 1k 10g
let const.noise_o1 = onoise_total
destroy all
noise v(xchannel.xfrontend.rs_bot, xchannel.xfrontend.rr_bot) isens dec 20 1k 10g
let const.noise_in = onoise_total
destroy all
setplot const

* decision noise in cal mode at the trip, whole band, referred to the comparator input
let rest = trip_code
let weight = 64
foreach pin vd6 vd5 vd4 vd3 vd2 vd1 vd0
  let level = vsupply * floor(rest / weight)
  alter $pin dc = $&level
  let rest = rest - weight * floor(rest / weight)
  let weight = weight / 2
end
alter vcal dc = $&vsupply
noise v(xchannel.xfrontend.xdisc.o1p, xchannel.xfrontend.xdisc.o1n) isens dec 20 1k 10g
let const.noise_cal = onoise_total / const.gain_first
destroy all
setplot const
alter vcal dc = 0

* timed hit at the threshold for 2 fC
let rest = trip_code + thr_2fc
let weight = 64
foreach pin vd6 vd5 vd4 vd3 vd2 vd1 vd0
  let level = vsupply * floor(rest / weight)
  alter $pin dc = $&level
  let rest = rest - weight * floor(rest / weight)
  let weight = weight / 2
end
alter @isens[pwl] = [ 0 0 $&start 0 1.6e-9 $&peak_hit 2.2e-9 0 ]
* step: breakpoints every 40 ps from 0.1 ns before the hit for 3 ns, at most 100 ps elsewhere
alter @vfine[pulse] = [ 0 1 0.9e-9 40e-12 40e-12 40e-12 160e-12 19 ]
tran 5p 17n 0 100p
* operating point, from the first time point
let dc_in = v(in)[0]
let dc_gain = v(xchannel.xfrontend.gain)[0]
let dc_fe_out = v(xchannel.xfrontend.fe_out)[0]
let dc_bl = v(xchannel.bl)[0]
let dc_rs_bot = v(xchannel.xfrontend.rs_bot)[0]
let dc_rr_bot = v(xchannel.xfrontend.rr_bot)[0]
let dc_tail1 = v(xchannel.xfrontend.xdisc.tail1)[0]
let dc_o1p = v(xchannel.xfrontend.xdisc.o1p)[0]
echo "dc: in $&dc_in gain $&dc_gain fe_out $&dc_fe_out bl $&dc_bl"
echo "dc: rs_bot $&dc_rs_bot rr_bot $&dc_rr_bot tail1 $&dc_tail1 o1p $&dc_o1p"
let fe = v(xchannel.xfrontend.fe_out)
let o1 = v(xchannel.xfrontend.xdisc.o1p) - v(xchannel.xfrontend.xdisc.o1n)
let diff = v(xchannel.xfrontend.rs_bot) - v(xchannel.xfrontend.rr_bot)
* the reference against its own baseline, so that the baseline's response to the hit is not counted
let ref = v(xchannel.xfrontend.rr_bot) - v(xchannel.bl)
meas tran hit_charge integ i(vsens) from=0 to=5n
meas tran base find fe at=0.9n
meas tran ref_base find ref at=0.9n
meas tran peak max fe from=1n to=17n
meas tran t_peak max_at fe from=1n to=17n
let amp = peak - base
let l10 = base + 0.1 * amp
let l90 = base + 0.9 * amp
meas tran t10 when fe=l10 rise=1 from=1n
meas tran t90 when fe=l90 rise=1 from=1n
meas tran t_cross when o1=0 rise=1 from=1n
meas tran t_cross_in when diff=0 rise=1 from=1n
let slope_o1 = deriv(o1)
let slope_diff = deriv(diff)
meas tran slope find slope_o1 at=t_cross
meas tran slope_in find slope_diff at=t_cross_in
meas tran ref_cross find ref at=t_cross
meas tran ref_high max ref from=1n to=17n
meas tran ref_low min ref from=1n to=17n
let vds_load = v(xchannel.xfrontend.xtia.s4) - v(xchannel.xfrontend.gain)
meas tran load_vds_min min vds_load from=1n to=17n
meas tran tail_vds_min min v(xchannel.xfrontend.xdisc.tail1) from=1n to=17n

* figures
let code = const.trip_code
let thr_2fc = const.thr_2fc
let rise_ns = (t90 - t10) * 1e9
let gain_mv_fc = amp * 1e3 / (hit_charge * 1e15)
let gain_first = const.gain_first
let headroom_mv = (load_vds_min - const.vdsat_load) * 1e3
let tail_margin_mv = (tail_vds_min - const.vdsat_tail) * 1e3
let kick_up = ref_high - ref_base
let kick_down = ref_base - ref_low
let kick_mv = 1e3 * kick_up
if kick_down gt kick_up
  let kick_mv = 1e3 * kick_down
end
let kick_cross_mv = 1e3 * abs(ref_cross - ref_base)
let lead_ns = (t_peak - t_cross) * 1e9
let noise_uv = const.noise_o1 * 1e6
let noise_in_uv = const.noise_in * 1e6
let noise_cal_uv = const.noise_cal * 1e6
let slope_mv_ns = slope * 1e-6
let slope_in_mv_ns = slope_in * 1e-6
* jitter is an estimate: .noise-integrated noise over the slope at the threshold crossing
let jitter_ps = const.noise_o1 / slope * 1e12
let jitter_in_ps = const.noise_in / slope_in * 1e12
echo "code = $&code"
echo "thr_2fc = $&thr_2fc"
echo "rise_ns = $&rise_ns"
echo "gain_mv_fc = $&gain_mv_fc"
echo "gain_first = $&gain_first"
echo "headroom_mv = $&headroom_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "kick_mv = $&kick_mv"
echo "kick_cross_mv = $&kick_cross_mv"
echo "lead_ns = $&lead_ns"
echo "noise_uv = $&noise_uv"
echo "noise_in_uv = $&noise_in_uv"
echo "noise_cal_uv = $&noise_cal_uv"
echo "slope_mv_ns = $&slope_mv_ns"
echo "slope_in_mv_ns = $&slope_in_mv_ns"
echo "jitter_ps = $&jitter_ps"
echo "jitter_in_ps = $&jitter_in_ps"
.endc
.end
