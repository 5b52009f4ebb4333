`timescale 1ns / 1ps

module flotac_model_tb;
    localparam real SETTLE_NS = 2000.0;
    localparam real WINDOW_NS = 100.0;
    localparam int COUNTS = 64;

    logic hit = 1'b0;
    real charge_fc = 0.0;
    logic [6:0] d = 7'd0;
    logic comp;
    real fe_mv;
    real bl_mv;
    real t_hit;
    real t_comp;
    real charge;
    int code;
    int first;
    int misses;

    flotac_channel_model #(.NOISE_ON(1'b0)) channel (
        .hit(hit), .charge_fc(charge_fc), .d(d), .cal(1'b0), .eq(1'b0), .trim_mv(0.0),
        .comp(comp), .fe_mv(fe_mv), .bl_mv(bl_mv));

    // one hit on a quiet channel; t_comp stays negative if comp does not rise
    task automatic shoot(input int at_code, input real fc);
        d = at_code > 127 ? 7'd127 : 7'(at_code);
        #(SETTLE_NS);
        charge_fc = fc;
        t_hit = $realtime;
        t_comp = -1.0;
        hit = 1'b1;
        fork
            begin
                @(posedge comp);
                t_comp = $realtime;
            end
            #(WINDOW_NS);
        join_any
        disable fork;
        hit = 1'b0;
        #(WINDOW_NS);
    endtask

    // +first=C sweeps the step count n above code C with one hit each, up to four misses after
    // the last hit that fired; +code=C times one hit
    initial begin
        if (!$value$plusargs("charge=%f", charge)) begin
            $display("error: no +charge");
            $finish;
        end
        if ($value$plusargs("first=%d", first)) begin
            misses = 0;
            for (int n = 0; n < COUNTS && misses < 4; n++) begin
                shoot(first + n, charge);
                $display("fires %0d %0d", n, t_comp >= 0.0);
                misses = t_comp >= 0.0 ? 0 : misses + 1;
            end
        end else if ($value$plusargs("code=%d", code)) begin
            shoot(code, charge);
            if (t_comp >= 0.0)
                $display("toa_ns %.6f", t_comp - t_hit);
            else
                $display("toa_ns none");
        end else
            $display("error: neither +first nor +code");
        $finish;
    end
endmodule
