flotac model, whole channel on transistors with the code fixed: time of arrival at comp
.include "@HEADER@"
.include "@NETLIST@"
.include "@CHANNEL@"
.param cdet=@CDET@

* plain supplies, bench current as in the channel bench
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
ib avdd ibias dc 20u
cb avdd ibias 10p

* sensor: current drawn out of in, its pulse set by the script
cdet in 0 {cdet}
vsens in sensor dc 0
isens sensor 0 dc 0 pwl(0 0 1 0)

* code bits in place of the logic, calibration over, driver enabled
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vcal cal 0 0
veq eq 0 0
ven en 0 {vdd}

xchannel avdd 0 dvdd 0 in ibias d6 d5 d4 d3 d2 d1 d0 cal eq en comp hit_out flotac_channel
cpad hit_out 0 5p
ccomp comp 0 5f

* no noise analysis here, so the faster KLU solver
.option klu

* node voltages of the comparator and transimpedance from a first operating point,
* as Newton's starting guess
@NODESET@

.end
