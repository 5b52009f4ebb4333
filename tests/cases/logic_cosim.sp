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

Xlogic dvdd 0 clk rst_n comp thr_low thr_low thr_low thr_high thr_low thr_high
+ d6 d5 d4 d3 d2 d1 d0 cal eq done err flotac_logic

.control
set num_threads=1
tran 20p 1.8u
let half = v(dvdd)[1] / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_first when v(clk)=$&half rise=1 from=$&t_release
meas tran t_done when v(done)=$&half rise=1
meas tran t_cal when v(cal)=$&half fall=1
meas tran code_reset find v(code) at=100n
meas tran code_final find v(code) at=1.75u
meas tran err_final find v(err) at=1.75u
meas tran trial1 find v(code) at=375n
meas tran trial2 find v(code) at=500n
meas tran trial3 find v(code) at=625n
meas tran trial4 find v(code) at=750n
meas tran trial5 find v(code) at=875n
meas tran trial6 find v(code) at=1000n
meas tran trial7 find v(code) at=1125n
meas tran trial8 find v(code) at=1250n
let done_ns = t_done * 1e9
let cal_cycles = floor((t_done - t_first) / 25n) + 1
let cal_edges = floor((t_cal - t_first) / 25n) + 1
echo "done_ns = $&done_ns"
echo "cal_cycles = $&cal_cycles"
echo "cal_edges = $&cal_edges"
echo "code_reset = $&code_reset"
echo "code_final = $&code_final"
echo "err = $&err_final"
.endc
.end
