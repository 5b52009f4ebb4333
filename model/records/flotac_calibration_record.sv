`timescale 1ns / 1ps

module flotac_calibration_record #(
    parameter int OFFSETS = 20,
    parameter int RUNS = 100,
    parameter real SPAN_STEPS = 4.0
);
    import flotac_model_params::*;

    localparam real PERIOD_NS = 25.0;
    localparam int RESET_CYCLES = 4;
    localparam int CYCLE_LIMIT = 70;

    string results_name;
    int results;
    int finished = 0;
    logic clk = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("results=%s", results_name))
            $fatal(1, "give +results=FILE");
        results = $fopen(results_name, "w");
        if (results == 0)
            $fatal(1, "cannot write %s", results_name);
        $fdisplay(results, "params %.6f %.6f %0d %.3f %.3f", DISC_OFFSET_MV, DAC_LSB_MV, TRIP_CODE,
                  CAL_NOISE_UV, CAL_TAU_NS);
    end

    // one channel and its logic a trip position; each calibrates RUNS times in a row, so that
    // every run meets its own stretch of the cal-mode noise
    for (genvar lane = 0; lane < OFFSETS; lane++) begin : lanes
        logic rst_n = 1'b0;
        logic comp;
        logic cal;
        logic eq;
        logic done;
        logic err;
        logic [6:0] d;
        real fe_mv;
        real bl_mv;
        real trim_mv;
        int cycles;

        // the trim places the noiseless trip at this many codes, across SPAN_STEPS steps
        localparam real TRIP_AT = real'(TRIP_CODE) - 0.5 * SPAN_STEPS - 0.5
                                  + SPAN_STEPS * real'(lane) / real'(OFFSETS);

        initial trim_mv = DISC_OFFSET_MV + (TRIP_AT - 32.0) * DAC_LSB_MV;

        flotac_channel_model #(.SEED(2 * lane + 1), .NOISE_ON(1'b1)) channel (
            .hit(1'b0), .charge_fc(0.0), .d(d), .cal(cal), .eq(eq), .trim_mv(trim_mv),
            .comp(comp), .fe_mv(fe_mv), .bl_mv(bl_mv));

        flotac_cal calibration (
            .clk(clk), .rst_n(rst_n), .comp(comp), .thr(6'd0), .d(d), .cal(cal), .eq(eq),
            .done(done), .err(err));

        initial begin
            for (int run = 0; run < RUNS; run++) begin
                rst_n = 1'b0;
                repeat (RESET_CYCLES) @(negedge clk);
                rst_n = 1'b1;
                cycles = 0;
                while (!done && !err && cycles < CYCLE_LIMIT) begin
                    @(posedge clk);
                    cycles++;
                end
                // a failed verify sets err on its last edge; the code settles on the next
                @(negedge clk);
                $fdisplay(results, "run %0d %0d %.6f %0d %0d %0d %0d", lane, run, trim_mv, d, err, done,
                          cycles);
            end
            finished++;
            if (finished == OFFSETS) begin
                $fclose(results);
                $finish;
            end
        end
    end
endmodule
