`timescale 1ns / 1ps

module flotac_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic [5:0] thr,
    output logic [6:0] d,
    output logic       cal,
    output logic       eq,
    output logic       done,
    output logic       err
);

    localparam int SEARCH_BITS = 6;
    localparam int TRIALS = SEARCH_BITS + 2;
    localparam int TRIAL_CYCLES = 5;
    localparam int RESET_STAGES = 2;
    localparam int WAIT_CYCLES = 4;
    localparam int CYCLE_LIMIT = 64;
    localparam int FINISH_START = WAIT_CYCLES + TRIALS * TRIAL_CYCLES;
    localparam int FINISH_LIMIT = CYCLE_LIMIT - FINISH_START;
    localparam logic [6:0] CODE_START = 7'd32;
    localparam logic [6:0] CODE_MAX = 7'd127;
    localparam logic [6:0] TRIP_LOW = 7'd1;
    localparam logic [6:0] TRIP_HIGH = 7'd63;

    typedef enum logic [1:0] {
        WAIT,
        TRIAL,
        FINISH,
        READY
    } state_t;

    assign eq = 1'b0;

    // reset release synchroniser
    logic [RESET_STAGES-1:0] reset_sync;
    logic run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[RESET_STAGES-2:0], 1'b1};
    end

    assign run_n = reset_sync[RESET_STAGES-1];

    // comparator synchroniser
    logic [1:0] comp_sync;
    logic fired;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) comp_sync <= '0;
        else comp_sync <= {comp_sync[0], comp};
    end

    assign fired = comp_sync[1];

    // sequencer
    state_t state;
    logic [2:0] tick;
    logic [2:0] step;
    logic [5:0] highest;
    logic [6:0] trip;
    logic low_fired;
    logic [4:0] waited;
    logic quiet;
    logic blank;

    logic [5:0] highest_next;
    logic [6:0] trip_next;
    logic [6:0] candidate;
    logic [6:0] verify_low;
    logic [6:0] verify_high;
    logic [7:0] threshold_sum;
    logic [6:0] threshold;
    logic verify_ok;
    logic in_range;

    assign highest_next = fired ? d[5:0] : highest;
    assign trip_next = {1'b0, highest_next} + 7'd1;
    assign candidate = {1'b0, highest_next | (6'd16 >> step)};
    assign verify_low = (trip_next > 7'd2) ? trip_next - 7'd2 : 7'd0;
    assign verify_high = (trip == CODE_MAX) ? CODE_MAX : trip + 7'd1;
    assign threshold_sum = {1'b0, trip} + {2'b00, thr};
    assign threshold = threshold_sum[7] ? CODE_MAX : threshold_sum[6:0];
    assign verify_ok = low_fired && !fired;
    assign in_range = (trip >= TRIP_LOW) && (trip <= TRIP_HIGH);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state <= WAIT;
            tick <= '0;
            step <= '0;
            highest <= '0;
            trip <= '0;
            low_fired <= 1'b0;
            waited <= '0;
            quiet <= 1'b0;
            blank <= 1'b0;
            d <= CODE_START;
            cal <= 1'b1;
            done <= 1'b0;
            err <= 1'b0;
        end else begin
            case (state)
                // the reset synchroniser takes 2 of the 4 wait cycles
                WAIT: begin
                    if (tick == 3'(WAIT_CYCLES - RESET_STAGES - 1)) begin
                        state <= TRIAL;
                        tick <= '0;
                        d <= CODE_START;
                    end else begin
                        tick <= tick + 3'd1;
                    end
                end

                TRIAL: begin
                    if (tick != 3'(TRIAL_CYCLES - 1)) begin
                        tick <= tick + 3'd1;
                    end else begin
                        tick <= '0;
                        step <= step + 3'd1;
                        if (step < 3'(SEARCH_BITS - 1)) begin
                            highest <= highest_next;
                            d <= candidate;
                        end else if (step == 3'(SEARCH_BITS - 1)) begin
                            highest <= highest_next;
                            trip <= trip_next;
                            d <= verify_low;
                        end else if (step == 3'(SEARCH_BITS)) begin
                            low_fired <= fired;
                            d <= verify_high;
                        end else begin
                            err <= !(verify_ok && in_range);
                            d <= threshold;
                            cal <= 1'b0;
                            state <= FINISH;
                            waited <= '0;
                            quiet <= 1'b0;
                            blank <= 1'b1;
                        end
                    end
                end

                // the first read still holds the last verify trial, so it is skipped; done
                // then waits for two low reads in a row, so that no pulse reaches the driver
                FINISH: begin
                    d <= threshold;
                    waited <= waited + 5'd1;
                    if (blank) begin
                        blank <= 1'b0;
                    end else if (fired) begin
                        quiet <= 1'b0;
                    end else if (quiet) begin
                        done <= 1'b1;
                        state <= READY;
                    end else begin
                        quiet <= 1'b1;
                    end
                    // still not quiet at the 64th cycle: flag it, and keep waiting for done
                    if (waited == 5'(FINISH_LIMIT - 1) && !(quiet && !fired && !blank)) begin
                        err <= 1'b1;
                    end
                end

                READY: begin
                    d <= threshold;
                end

                default: state <= WAIT;
            endcase
        end
    end

endmodule
