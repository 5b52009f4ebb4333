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
    localparam int RESET_STAGES = 2;
    localparam int WAIT_CYCLES = 4;
    localparam int SEARCH_TRIAL_CYCLES = 7;
    localparam int VERIFY_TRIAL_CYCLES = 5;
    localparam int CYCLE_LIMIT = 64;
    localparam int FINISH_START = WAIT_CYCLES + SEARCH_BITS * SEARCH_TRIAL_CYCLES
                                  + 2 * VERIFY_TRIAL_CYCLES;
    localparam int FINISH_LIMIT = CYCLE_LIMIT - FINISH_START;
    localparam logic [6:0] CODE_START = 7'd32;
    localparam logic [6:0] CODE_MAX = 7'd127;
    localparam logic [6:0] TRIP_LOW = 7'd1;
    localparam logic [6:0] TRIP_HIGH = 7'd63;
    localparam logic [6:0] VERIFY_BELOW = 7'd3;
    localparam logic [6:0] VERIFY_ABOVE = 7'd2;

    typedef enum logic [2:0] {
        WAIT,
        SEARCH,
        VERIFY_LOW,
        VERIFY_HIGH,
        FINISH,
        HOLD
    } state_t;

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
    logic first_read;
    logic second_read;
    logic low_fired;
    logic [3:0] waited;
    logic quiet;
    logic blank;

    logic majority;
    logic [5:0] highest_next;
    logic [6:0] trip_next;
    logic [6:0] candidate;
    logic [6:0] verify_low;
    logic [7:0] verify_sum;
    logic [6:0] verify_high;
    logic [7:0] threshold_sum;
    logic [6:0] threshold;
    logic failed;
    logic settled;

    assign majority = (first_read & second_read) | (first_read & fired) | (second_read & fired);
    assign highest_next = majority ? d[5:0] : highest;
    assign trip_next = {1'b0, highest_next} + 7'd1;
    assign candidate = {1'b0, highest_next | (6'd16 >> step)};
    assign verify_low = (trip_next > VERIFY_BELOW) ? trip_next - VERIFY_BELOW : 7'd0;
    assign verify_sum = {1'b0, trip} + {1'b0, VERIFY_ABOVE};
    assign verify_high = verify_sum[7] ? CODE_MAX : verify_sum[6:0];
    assign threshold_sum = {1'b0, trip} + {2'b00, thr};
    assign threshold = threshold_sum[7] ? CODE_MAX : threshold_sum[6:0];
    assign failed = !(low_fired && !fired && trip >= TRIP_LOW && trip <= TRIP_HIGH);
    assign settled = !blank && quiet && !fired;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state <= WAIT;
            tick <= '0;
            step <= '0;
            highest <= '0;
            trip <= '0;
            first_read <= 1'b0;
            second_read <= 1'b0;
            low_fired <= 1'b0;
            waited <= '0;
            quiet <= 1'b0;
            blank <= 1'b0;
            d <= CODE_START;
            cal <= 1'b1;
            eq <= 1'b0;
            done <= 1'b0;
            err <= 1'b0;
        end else begin
            eq <= 1'b0;

            // the count stops after the trials, to keep the logic quiet beside the front end
            if (state != FINISH && state != HOLD) tick <= tick + 3'd1;

            case (state)
                // the reset synchroniser takes 2 of the 4 wait cycles
                WAIT: begin
                    if (tick == 3'(WAIT_CYCLES - RESET_STAGES - 1)) begin
                        state <= SEARCH;
                        tick <= '0;
                        d <= CODE_START;
                        eq <= 1'b1;
                    end
                end

                // reads come out of the synchroniser on the last three edges of a trial
                SEARCH: begin
                    if (tick == 3'(SEARCH_TRIAL_CYCLES - 3)) first_read <= fired;
                    if (tick == 3'(SEARCH_TRIAL_CYCLES - 2)) second_read <= fired;
                    if (tick == 3'(SEARCH_TRIAL_CYCLES - 1)) begin
                        tick <= '0;
                        eq <= 1'b1;
                        highest <= highest_next;
                        if (step == 3'(SEARCH_BITS - 1)) begin
                            trip <= trip_next;
                            d <= verify_low;
                            state <= VERIFY_LOW;
                        end else begin
                            step <= step + 3'd1;
                            d <= candidate;
                        end
                    end
                end

                VERIFY_LOW: begin
                    if (tick == 3'(VERIFY_TRIAL_CYCLES - 1)) begin
                        tick <= '0;
                        eq <= 1'b1;
                        low_fired <= fired;
                        d <= verify_high;
                        state <= VERIFY_HIGH;
                    end
                end

                // a failed calibration keeps done low until the next reset
                VERIFY_HIGH: begin
                    if (tick == 3'(VERIFY_TRIAL_CYCLES - 1)) begin
                        err <= failed;
                        d <= threshold;
                        cal <= 1'b0;
                        waited <= '0;
                        quiet <= 1'b0;
                        blank <= 1'b1;
                        if (failed) state <= HOLD;
                        else state <= FINISH;
                    end
                end

                // the first read still holds the last verify trial, so it is skipped; done
                // then waits for two low reads in a row, so that no pulse reaches the driver
                FINISH: begin
                    d <= threshold;
                    waited <= waited + 4'd1;
                    blank <= 1'b0;
                    quiet <= !blank && !fired;
                    if (settled) begin
                        done <= 1'b1;
                        state <= HOLD;
                    end else if (waited == 4'(FINISH_LIMIT - 1)) begin
                        err <= 1'b1;
                        state <= HOLD;
                    end
                end

                HOLD: begin
                    d <= threshold;
                end

                default: state <= WAIT;
            endcase
        end
    end

endmodule
