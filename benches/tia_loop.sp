flotac tia loop gain
.param cdet=6e-12

vdd avdd 0 {vdd}
vss avss 0 0
ib avdd ibias dc 20u
cb avdd ibias 10p

xbias avdd avss ibias vbp_tia vcas vbn_sf vbp_disc vbn_disc vbn_dac flotac_bias
xtia avdd avss in out fb vbp_tia vcas flotac_tia
xsf avdd avss out fe_out vbn_sf flotac_sf
xbl fe_out bl avss flotac_baseline
cw_fe_out fe_out avss 25f
cw_bl bl avss 15f

* discriminator and dac as the follower's load, code 72, cal low
xdisc avdd avss fe_out bl avss avss vbp_disc vbn_disc rs_top rs_bot rr_top rr_bot dout flotac_disc
xdac avdd avss vbn_dac avdd avss avss avdd avss avss avss rs_top rs_bot rr_top rr_bot flotac_dac
cw_dout dout avss 15f
cdet in avss {cdet}

* loop broken between the follower output and rf (tian's method)
vprobe fe_out fb dc 0 ac 1
iprobe avss fe_out dc 0 ac 0

.control
set num_threads=1
ac dec 50 1k 100g
let vx1 = v(fe_out)
let ix1 = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 100g
let vx2 = v(fe_out)
let ix2 = i(vprobe)
let loop = -1 / (1 - 1 / (2 * (ac1.ix1 * vx2 - ac1.vx1 * ix2) + ac1.vx1 + ix2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
* the continuous phase may start a turn away from zero
let turns = floor((loop_deg[0] + 180) / 360)
let loop_deg = loop_deg - 360 * turns
let dc_db = loop_db[0]
meas ac unity_frequency when loop_db=0 fall=1
meas ac unity_phase find loop_deg at=unity_frequency
let beyond = 2 * unity_frequency
meas ac beyond_db max loop_db from=beyond to=100g
if dc_db > 20 & beyond_db < 0
  let pm_deg = 180 + unity_phase
  let ugf_mhz = unity_frequency / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "error: loop gain $&dc_db dB at low frequency, $&beyond_db dB beyond the crossing"
end
.endc
.end
