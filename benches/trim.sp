flotac trim, front end at dc with discriminator and dac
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

* front end, discriminator and dac as in the channel, no hit
xfrontend avdd avss dvdd dvss in ibias d6 d5 d4 d3 d2 d1 d0 cal eq bl dout flotac_frontend
cdet in avss {cdet}
xbuf_comp dout dvss dvss dvdd dvdd comp sky130_fd_sc_hd__buf_2

* code and cal from dc sources
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vcal cal 0 0
veq eq 0 0

* bench current drawn from bl, ramped up and back for a trip point
ibl bl avss pwl(0 0 1u 0)

* gear: trapezoidal steps of 20 ns on the slow ramps scatter a trip by about 30 uV; klu is about a
* fifth faster here (the deck has no .noise, which klu breaks)
.option method=gear klu

.end
