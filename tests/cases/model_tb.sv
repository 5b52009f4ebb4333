`timescale 1ns / 1ps

// checks of the model on tests/cases/model_params.svh, printed as "name = value"
module model_tb;
    logic hit = 1'b0;
    real charge_fc = 3.0;
    logic [6:0] d = 7'd127;
    logic cal = 1'b0;
    logic eq = 1'b0;
    real trim_mv = 0.0;
    logic comp;
    real fe_mv;
    real bl_mv;

    real sig_mv = 0.0;
    real ref_mv = 0.0;
    logic dout;

    logic noisy_hit = 1'b0;
    real noisy_fe_mv;
    real noisy_bl_mv;

    logic quiet_cal = 1'b0;
    logic quiet_eq = 1'b0;
    logic quiet_out;

    logic [6:0] code = 7'd0;
    real shift_mv;

    logic step_eq = 1'b1;
    real step_sig_mv = 0.0;
    logic cal_out;

    logic late_cal = 1'b0;
    real late_sig_mv = 0.0;
    logic late_out;

    real peak = 0.0;
    real t_peak = 0.0;
    real t_hit = 0.0;
    real t_step = 0.0;
    real t_out = 0.0;
    real sum = 0.0;
    real squares = 0.0;
    real before_start;
    int fired_below;
    int fired_at;

    flotac_channel_model #(.NOISE_ON(1'b0)) channel (
        .hit(hit), .charge_fc(charge_fc), .d(d), .cal(cal), .eq(eq), .trim_mv(trim_mv),
        .comp(comp), .fe_mv(fe_mv), .bl_mv(bl_mv));
    flotac_disc_model #(.NOISE_ON(1'b0)) disc (
        .sig_mv(sig_mv), .ref_mv(ref_mv), .cal(1'b0), .eq(1'b0), .dout(dout));
    flotac_frontend_model #(.SEED(7)) noisy (
        .hit(noisy_hit), .charge_fc(0.0), .fe_mv(noisy_fe_mv), .bl_mv(noisy_bl_mv));
    flotac_disc_model #(.SEED(11)) quiet (
        .sig_mv(0.0), .ref_mv(100.0), .cal(quiet_cal), .eq(quiet_eq), .dout(quiet_out));
    flotac_dac_model dac (.d(code), .shift_mv(shift_mv));
    flotac_disc_model #(.NOISE_ON(1'b0)) cal_disc (
        .sig_mv(step_sig_mv), .ref_mv(0.0), .cal(1'b1), .eq(step_eq), .dout(cal_out));
    flotac_disc_model #(.NOISE_ON(1'b0)) late_disc (
        .sig_mv(late_sig_mv), .ref_mv(0.0), .cal(late_cal), .eq(1'b0), .dout(late_out));

    always @(fe_mv)
        if (fe_mv > peak) begin
            peak = fe_mv;
            t_peak = $realtime;
        end
    always @(posedge dout) t_out = $realtime;

    initial begin
        // dac
        code = 7'd40;
        #1 $display("shift_40_mv = %.6f", shift_mv);
        code = 7'd0;
        #1 $display("shift_0_mv = %.6f", shift_mv);
        code = 7'd127;
        #1 $display("shift_127_mv = %.6f", shift_mv);

        // front end: one 3 fC hit, comparator quiet at code 127
        #97 t_hit = $realtime;
        hit = 1'b1;
        #0.19 before_start = fe_mv;
        #0.81 hit = 1'b0;
        #199;
        $display("fe_before_start_mv = %.6f", before_start);
        $display("fe_peak_mv = %.6f", peak);
        $display("fe_peak_after_hit_ns = %.6f", t_peak - t_hit);
        $display("bl_after_200ns_mv = %.6f", bl_mv);

        // comparator: steps of overdrive 2 mV up, then 1 mV down, then 8 mV up (offset 1 mV)
        t_step = $realtime;
        sig_mv = 3.0;
        #20 $display("disc_delay_2mv_ns = %.6f", t_out - t_step);
        t_step = $realtime;
        sig_mv = 0.0;
        @(negedge dout) $display("disc_fall_1mv_ns = %.6f", $realtime - t_step);
        #20 t_step = $realtime;
        sig_mv = 9.0;
        #20 $display("disc_delay_8mv_ns = %.6f", t_out - t_step);

        // channel at dc: a 3.25 mV trim moves the trip (the lowest code that does not fire)
        // from code 30 to code 37 (offset 1 mV, 0.5 mV steps)
        trim_mv = 3.25;
        d = 7'd36;
        #100 fired_below = comp;
        d = 7'd37;
        #100 fired_at = comp;
        $display("trim_fires_36 = %0d", fired_below);
        $display("trim_fires_37 = %0d", fired_at);

        // front-end noise: the sample of each hit, held while the hit lasts (no charge here)
        for (int k = 0; k < 50; k++) begin
            noisy_hit = 1'b1;
            #0.1 sum += noisy_fe_mv;
            squares += noisy_fe_mv * noisy_fe_mv;
            #0.9 noisy_hit = 1'b0;
            #19;
        end
        $display("fe_noise_mean_mv = %.6f", sum / 50.0);
        $display("fe_noise_rms_mv = %.6f", $sqrt(squares / 50.0));

        // cal-mode noise: read every 200 ns (four correlation times) with cal high, then
        // restarted by eq and held at zero while eq is high
        sum = 0.0;
        squares = 0.0;
        quiet_cal = 1'b1;
        #1000;
        for (int k = 0; k < 300; k++) begin
            #200 sum += quiet.noise_mv;
            squares += quiet.noise_mv * quiet.noise_mv;
        end
        $display("cal_noise_mean_mv = %.6f", sum / 300.0);
        $display("cal_noise_rms_mv = %.6f", $sqrt(squares / 300.0));
        quiet_eq = 1'b1;
        #20 $display("cal_noise_in_eq_mv = %.6f", quiet.noise_mv);
        quiet_eq = 1'b0;
        #2 $display("cal_noise_after_eq_mv = %.6f", quiet.noise_mv);
        #200 $display("cal_noise_later_mv = %.6f", quiet.noise_mv);

        // cal mode: steps held while eq is high, decided after eq falls by the cal-mode area
        // (1.5 ns + 1 mV ns / overdrive, offset 1 mV)
        step_sig_mv = 1.5;
        #10 step_eq = 1'b0;
        t_step = $realtime;
        @(posedge cal_out) $display("cal_delay_half_mv_ns = %.6f", $realtime - t_step);
        step_eq = 1'b1;
        step_sig_mv = 0.0;
        #10 step_eq = 1'b0;
        t_step = $realtime;
        @(negedge cal_out) $display("cal_fall_1mv_ns = %.6f", $realtime - t_step);
        step_eq = 1'b1;
        step_sig_mv = 1.25;
        #10 step_eq = 1'b0;
        t_step = $realtime;
        @(posedge cal_out) $display("cal_delay_quarter_mv_ns = %.6f", $realtime - t_step);

        // 0.05 mV for 30 ns is 1.5 mV ns, short of the 4 mV ns without cal but past the 1 mV ns
        // with it: raising cal must fire the comparator
        late_sig_mv = 1.05;
        #30 late_cal = 1'b1;
        #0.5 $display("cal_late_decision = %0d", late_out);
        $finish;
    end
endmodule
