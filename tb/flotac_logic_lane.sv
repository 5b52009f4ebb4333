`timescale 1ns / 1ps

module flotac_logic_lane #(
    parameter int SEED = 1,
    parameter bit NOISE_ON = 1'b0
) (
    input logic clk
);

    import flotac_model_params::*;

    logic rst_n = 1'b0;
    logic [5:0] thr = '0;
    logic hit = 1'b0;
    real charge_fc = 0.0;
    real trim_mv = 0.0;
    logic [6:0] d;
    logic cal;
    logic eq;
    logic done;
    logic err;
    logic comp;
    real fe_mv;
    real bl_mv;

    flotac_channel_model #(
        .SEED(SEED),
        .NOISE_ON(NOISE_ON)
    ) channel (
        .hit(hit),
        .charge_fc(charge_fc),
        .d(d),
        .cal(cal),
        .eq(eq),
        .trim_mv(trim_mv),
        .comp(comp),
        .fe_mv(fe_mv),
        .bl_mv(bl_mv)
    );

    flotac_cal logic_under_test (
        .clk(clk),
        .rst_n(rst_n),
        .comp(comp),
        .thr(thr),
        .d(d),
        .cal(cal),
        .eq(eq),
        .done(done),
        .err(err)
    );

    // edges since release, first edges of done and err, and what a run must never show
    int edges = 0;
    int done_edge = -1;
    int err_edge = -1;
    int done_after_err = 0;
    int unknowns = 0;

    // what the synchroniser's first stage took at each edge, and the code the comparator saw
    localparam int RECORDED_EDGES = 512;
    logic comp_at [RECORDED_EDGES];
    int code_at [RECORDED_EDGES];

    always @(posedge clk) begin
        if (rst_n) begin
            edges = edges + 1;
            if (edges < RECORDED_EDGES) begin
                comp_at[edges] = comp;
                code_at[edges] = int'(d);
            end
        end
    end

    // outputs change on the rising edge, so they are read half a cycle later
    always @(negedge clk) begin
        if (rst_n) begin
            // a reduction reads x when any bit is x or z
            if ((^{d, cal, eq, done, err}) === 1'bx) unknowns = unknowns + 1;
            if (done === 1'b1 && done_edge < 0) done_edge = edges;
            if (err === 1'b1 && err_edge < 0) err_edge = edges;
            if (done === 1'b1 && err_edge >= 0) done_after_err = done_after_err + 1;
        end
    end

    // trip at `position` in codes, so that every code below it fires
    function automatic real trim_for(input real position);
        return DISC_OFFSET_MV + (position - 32.0) * DAC_LSB_MV;
    endfunction

    // whether the comparator was read high between two edges at a code that does not fire
    function automatic bit disturbed(input int first, input int last, input real position);
        for (int index = first; index <= last; index++)
            if (comp_at[index] === 1'b1 && real'(code_at[index]) > position) return 1'b1;
        return 1'b0;
    endfunction

    task automatic place(input real position);
        trim_mv = trim_for(position);
    endtask

    // reset for four cycles, then release between edges
    task automatic start(input real position, input int thr_value);
        rst_n = 1'b0;
        hit = 1'b0;
        charge_fc = 0.0;
        thr = thr_value[5:0];
        place(position);
        repeat (4) @(posedge clk);
        release_reset();
    endtask

    task automatic release_reset();
        #10;
        edges = 0;
        done_edge = -1;
        err_edge = -1;
        done_after_err = 0;
        unknowns = 0;
        rst_n = 1'b1;
    endtask

    // level-sensitive, so that it cannot race the count on the same edge
    task automatic run_to(input int edge_count);
        wait (edges >= edge_count);
        #5;
    endtask

    task automatic pulse(input real charge);
        charge_fc = charge;
        hit = 1'b1;
        #2;
        hit = 1'b0;
    endtask

endmodule
