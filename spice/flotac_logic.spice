* signoff replaces $ROOT with the project's root; ngspice alone does not expand it
* bridge levels follow {vdd}, so dvdd and dvss only name the domain
.subckt flotac_logic dvdd dvss clk rst_n comp thr5 thr4 thr3 thr2 thr1 thr0 d6 d5 d4 d3 d2 d1 d0 cal eq done err

* inputs, threshold at half supply
ain [clk rst_n comp thr5 thr4 thr3 thr2 thr1 thr0]
+ [clk_q rst_n_q comp_q thr5_q thr4_q thr3_q thr2_q thr1_q thr0_q] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* search sequencer, node lists map to the vectors msb first
acore [clk_q rst_n_q comp_q thr5_q thr4_q thr3_q thr2_q thr1_q thr0_q]
+ [d6_q d5_q d4_q d3_q d2_q d1_q d0_q cal_q eq_q done_q err_q] logic_core
.model logic_core d_cosim simulation="$ROOT/build/flotac_cal_cosim.so" delay=300p

* outputs, rail to rail
aout [d6_q d5_q d4_q d3_q d2_q d1_q d0_q cal_q eq_q done_q err_q]
+ [d6 d5 d4 d3 d2 d1 d0 cal eq done err] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p

.ends
