`timescale 1ns / 1ps

module flotac_cal_tb;

    localparam real PERIOD = 25.0;

    logic clk = 1'b0;
    logic rst_n;
    logic comp = 1'b0;
    logic [5:0] thr = '0;
    logic [6:0] d;
    logic cal;
    logic eq;
    logic done;
    logic err;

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

    // case parameters
    int trip;
    logic [63:0] flips;
    int hold_start;
    int hold_end;
    int length;
    int edge_count;
    logic running = 1'b0;
    logic truth;
    logic comp_sampled;

    // comparator model, driven on the falling edge: fires below the trip code, forced high
    // inside the hold window, and inverted where the flip mask has a bit for the coming edge
    always @(negedge clk) begin
        if (!running) begin
            comp <= 1'b0;
        end else begin
            truth = (int'(d) < trip);
            if (edge_count >= hold_start && edge_count < hold_end) begin
                comp <= 1'b1;
            end else if (edge_count < 64 && flips[edge_count]) begin
                comp <= !truth;
            end else begin
                comp <= truth;
            end
        end
    end

    always @(posedge clk) begin
        if (running) begin
            comp_sampled = comp;
            edge_count = edge_count + 1;
            #1;
            $display("edge %0d %b %b %b %b %b %b", edge_count, comp_sampled, d, cal, eq, done, err);
        end
    end

    int cases_file;
    int fields;
    int thr_value;
    string cases_name;

    initial begin
        if (!$value$plusargs("cases=%s", cases_name)) $fatal(1, "no +cases file");
        cases_file = $fopen(cases_name, "r");
        if (cases_file == 0) $fatal(1, "cannot open %s", cases_name);

        rst_n = 1'b0;
        #1;
        $display("reset %b %b %b %b %b", d, cal, eq, done, err);

        while (!$feof(cases_file)) begin
            fields = $fscanf(cases_file, "%d %d %d %d %d %h\n", trip, thr_value, hold_start,
                             hold_end, length, flips);
            if (fields != 6) begin
                if ($feof(cases_file)) break;
                $fatal(1, "bad case line");
            end
            thr = thr_value[5:0];
            edge_count = 0;

            // release between edges, then run the case
            @(posedge clk);
            #10;
            $display("case %0d %0d %0d %0d %0d %h", trip, thr_value, hold_start, hold_end, length,
                     flips);
            rst_n = 1'b1;
            running = 1'b1;
            repeat (length) @(posedge clk);
            #3;
            $display("trip %0d", dut.trip);

            // asynchronous assert between edges
            #4;
            rst_n = 1'b0;
            running = 1'b0;
            #1;
            $display("reset %b %b %b %b %b", d, cal, eq, done, err);
            repeat (2) @(posedge clk);
        end
        $display("end");
        $finish(0);
    end

endmodule
