flotac model, front end with discriminator and dac: response, baseline, noise and the dc search
.include "@HEADER@"
.include "@NETLIST@"
.include "@FRONTEND@"
.param cdet=@CDET@

vdd avdd 0 {vdd}
vss avss 0 0
vdvdd dvdd 0 {vdd}
vdvss dvss 0 0
ib avdd ibias dc 20u
cb avdd ibias 10p

* front end, discriminator and dac as in the channel
xfrontend avdd avss dvdd dvss in ibias d6 d5 d4 d3 d2 d1 d0 cal eq bl dout flotac_frontend
xbuf_comp dout dvss dvss dvdd dvdd comp sky130_fd_sc_hd__buf_2
ccomp comp dvss 5f

* sensor: current drawn out of in, its pulse set by the script
cdet in avss {cdet}
vsens in sensor dc 0
isens sensor avss dc 0 ac 1 pwl(0 0 1 0)

* code, cal and eq from dc sources
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vcal cal 0 0
veq eq 0 0

* test current into bl for the discriminator's small-signal gain
ibl bl avss dc 0 ac 0 pwl(0 0 1u 0)

* KLU but for the noise analyses, which switch to the sparse solver
.option klu

* node voltages of the comparator and transimpedance from a first operating point,
* as Newton's starting guess
@NODESET@

.end
