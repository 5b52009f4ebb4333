`timescale 1ns / 1ps

module flotac_cal_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int RESET_EDGES = 5;
    localparam int FIRST_RUN_EDGES = 30;
    localparam int SECOND_RUN_EDGES = 120;
    localparam int LISTED = 10;

    logic clk = 1'b0;
    logic rst_n;
    logic comp;
    logic [5:0] thr = 6'b101101;
    logic [6:0] d;
    logic cal;
    logic eq;
    logic done;
    logic err;
    logic sampling = 1'b0;
    logic [15:0] pattern = 16'hace1;
    int unknowns = 0;

    flotac_cal dut (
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

    always #(PERIOD / 2) clk = ~clk;

    // comparator: unknown in reset, a fixed pseudo-random pattern after release
    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            comp <= 1'bx;
        end else begin
            pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            comp <= pattern[0];
        end
    end

    // every output at every nanosecond; a reduction reads x when any bit is x or z
    always #1 begin
        if (sampling && (^{d, cal, eq, done, err}) === 1'bx) begin
            if (unknowns < LISTED)
                $display("unknown at %0.3f ns: d %b cal %b eq %b done %b err %b", $realtime, d, cal,
                         eq, done, err);
            unknowns = unknowns + 1;
        end
    end

    initial begin
        #0.5;
        rst_n = 1'b0;
        #0.2;
        sampling = 1'b1;

        // release between edges, then assert again in the search and release once more
        repeat (RESET_EDGES) @(posedge clk);
        #7;
        rst_n = 1'b1;
        repeat (FIRST_RUN_EDGES) @(posedge clk);
        #9;
        rst_n = 1'b0;
        repeat (RESET_EDGES) @(posedge clk);
        #11;
        rst_n = 1'b1;
        repeat (SECOND_RUN_EDGES) @(posedge clk);

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
