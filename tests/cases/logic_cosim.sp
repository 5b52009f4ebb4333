flotac_logic in d_cosim against a comparator stand-in

.include spice/flotac_logic.spice
.param trip=37 period=25n release=210n

Vdd dvdd 0 {vdd}

* clock and reset, 200 ps edges through 50 ohm
Vclk clk_source 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
Rclk clk_source clk 50
Cclk clk 0 20f
Vrst rst_source 0 pwl(0 0 {release} 0 {release+200p} {vdd})
Rrst rst_source rst_n 50
Crst rst_n 0 20f

* threshold pins at 5
Vthr_high thr_high 0 {vdd}
Vthr_low thr_low 0 0

* comparator stand-in, fires below the trip code
Bcode code 0 V = (v(d6)>{vdd/2})*64 + (v(d5)>{vdd/2})*32 + (v(d4)>{vdd/2})*16 + (v(d3)>{vdd/2})*8
+ + (v(d2)>{vdd/2})*4 + (v(d1)>{vdd/2})*2 + (v(d0)>{vdd/2})
Bfire fire 0 V = v(code) < {trip-0.5} ? {vdd} : 0
Rcomp fire comp 1k
Ccomp comp 0 200f

* eq is an operator in ngspice expressions, so its node is named equalise
Xlogic dvdd 0 clk rst_n comp thr_low thr_low thr_low thr_high thr_low thr_high
+ d6 d5 d4 d3 d2 d1 d0 cal equalise done err flotac_logic

.save v(dvdd) v(clk) v(rst_n) v(comp) v(code) v(cal) v(equalise) v(done) v(err)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 2u
wrdata logic_cosim.txt v(dvdd) v(clk) v(rst_n) v(comp) v(code) v(cal) v(equalise) v(done) v(err)
.endc
.end
