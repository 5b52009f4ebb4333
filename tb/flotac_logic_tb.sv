`timescale 1ns / 1ps

module flotac_logic_tb;

    localparam real PERIOD = 25.0;
    localparam int SEARCH_BITS = 6;
    localparam int CODE_MAX = 127;
    localparam int CODE_LOW = 1;
    localparam int CODE_HIGH = 63;
    localparam int VERIFY_BELOW = 3;
    localparam int VERIFY_ABOVE = 2;
    localparam int CYCLE_LIMIT = 64;
    localparam int RUN_EDGES = 72;
    localparam int HOLD_EDGES = 400;

    // trial starts (edge of the code and eq) and the first read of each trial
    localparam int WAIT_EDGES = 4;
    localparam int SEARCH_EDGES = 7;
    localparam int VERIFY_EDGES = 5;
    localparam int FIRST_READ = 3;
    localparam int SEARCH_READS = 3;

    // a passing verify pair leaves c0 within two codes of the trip either way
    localparam int VERIFY_TOLERANCE = 2;
    localparam int NOISE_TOLERANCE = 1;
    localparam int SEEDS = 4;
    localparam int NOISE_CASES = 5;
    localparam int NOISE_THR = 4;

    // a hit this long before a read edge reaches comp ahead of it
    localparam real HIT_LEAD = flotac_model_params::FE_DELAY_NS
                               + flotac_model_params::DISC_DELAY_NS + 1.5;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int cases = 0;

    // search rule against a static comparator whose trip is `position` in codes
    function automatic bit fires(input real position, input int code);
        return real'(code) < position;
    endfunction

    function automatic int rule_trip(input real position);
        int highest;
        int candidate;
        highest = 0;
        for (int bit_index = SEARCH_BITS - 1; bit_index >= 0; bit_index--) begin
            candidate = highest | (1 << bit_index);
            if (fires(position, candidate)) highest = candidate;
        end
        return highest + 1;
    endfunction

    function automatic bit rule_err(input real position);
        int trip;
        int low;
        int high;
        trip = rule_trip(position);
        low = (trip > VERIFY_BELOW) ? trip - VERIFY_BELOW : 0;
        high = (trip + VERIFY_ABOVE < CODE_MAX) ? trip + VERIFY_ABOVE : CODE_MAX;
        return !(fires(position, low) && !fires(position, high)
                 && trip >= CODE_LOW && trip <= CODE_HIGH);
    endfunction

    function automatic int rule_code(input int trip, input int thr_value);
        return (trip + thr_value > CODE_MAX) ? CODE_MAX : trip + thr_value;
    endfunction

    function automatic int trial_start(input int trial);
        return (trial < SEARCH_BITS) ? WAIT_EDGES + trial * SEARCH_EDGES
                                     : WAIT_EDGES + SEARCH_BITS * SEARCH_EDGES
                                       + (trial - SEARCH_BITS) * VERIFY_EDGES;
    endfunction

    function automatic int distance(input int first, input int second);
        return (first > second) ? first - second : second - first;
    endfunction

    // outcome of a finished run, whatever the case
    typedef struct packed {
        int code;
        logic cal;
        logic done;
        logic err;
        int done_edge;
        int err_edge;
        int done_after_err;
        int unknowns;
    } outcome_t;

    task automatic report(input string name, input outcome_t run, input string problems);
        string result;
        cases = cases + 1;
        if (run.err === 1'b1) result = $sformatf("err at edge %0d, code %0d", run.err_edge, run.code);
        else result = $sformatf("done at edge %0d, code %0d", run.done_edge, run.code);
        if (problems.len() == 0) begin
            $display("ok %s (%s)", name, result);
        end else begin
            failures = failures + 1;
            $display("FAIL %s (%s):%s", name, result, problems);
        end
    endtask

    function automatic string general(input outcome_t run);
        string problems;
        problems = "";
        if (run.unknowns != 0)
            problems = {problems, $sformatf(" %0d unknown output samples;", run.unknowns)};
        if (run.cal !== 1'b0) problems = {problems, " cal still high;"};
        if (run.done === run.err) problems = {problems, $sformatf(" done %b err %b;", run.done, run.err)};
        if (run.done === 1'b1 && run.done_edge > CYCLE_LIMIT)
            problems = {problems, $sformatf(" done at edge %0d;", run.done_edge)};
        if (run.err === 1'b1 && run.err_edge > CYCLE_LIMIT)
            problems = {problems, $sformatf(" err at edge %0d;", run.err_edge)};
        if (run.done_after_err != 0) problems = {problems, " done high after err;"};
        return problems;
    endfunction

    // the rule's own code and err
    function automatic string exact(input outcome_t run, input real position, input int thr_value);
        string problems;
        int want;
        bit want_err;
        problems = general(run);
        want = rule_code(rule_trip(position), thr_value);
        want_err = rule_err(position);
        if (run.err !== want_err) problems = {problems, $sformatf(" err %b, rule %b;", run.err, want_err)};
        if (run.code != want) problems = {problems, $sformatf(" code %0d, rule %0d;", run.code, want)};
        return problems;
    endfunction

    // err, or a code within `tolerance` of the rule's
    function automatic string near(input outcome_t run, input real position, input int thr_value,
                                   input int tolerance, input bit err_allowed);
        string problems;
        int want;
        problems = general(run);
        want = rule_code(rule_trip(position), thr_value);
        if (run.err === 1'b1 && !err_allowed) problems = {problems, " err on a good channel;"};
        if (run.err !== 1'b1 && distance(run.code, want) > tolerance)
            problems = {problems, $sformatf(" code %0d, rule %0d, no err;", run.code, want)};
        return problems;
    endfunction

    // channel without noise: every case but the noise seeds
    flotac_logic_lane #(
        .SEED(1),
        .NOISE_ON(1'b0)
    ) quiet (
        .clk(clk)
    );

    function automatic outcome_t quiet_outcome();
        outcome_t run;
        run.code = int'(quiet.d);
        run.cal = quiet.cal;
        run.done = quiet.done;
        run.err = quiet.err;
        run.done_edge = quiet.done_edge;
        run.err_edge = quiet.err_edge;
        run.done_after_err = quiet.done_after_err;
        run.unknowns = quiet.unknowns;
        return run;
    endfunction

    task automatic plain(input string name, input real position, input int thr_value);
        quiet.start(position, thr_value);
        quiet.run_to(RUN_EDGES);
        report(name, quiet_outcome(), exact(quiet_outcome(), position, thr_value));
    endtask

    // hits on the first `reads` reads of a trial, each timed to reach the comparator's output
    // before its read; the case fails too if no hit was read where the code does not fire
    task automatic hits_in_trial(input string name, input real position, input int trial,
                                 input real charge, input int reads);
        int first;
        int last;
        string problems;
        first = trial_start(trial) + FIRST_READ;
        last = first + ((trial < SEARCH_BITS) ? SEARCH_READS : 1) - 1;
        quiet.start(position, 0);
        for (int read = 0; read < reads; read++) begin
            quiet.run_to(first + read - 1);
            #(PERIOD - 5.0 - HIT_LEAD);
            quiet.pulse(charge);
        end
        quiet.run_to(RUN_EDGES);
        problems = near(quiet_outcome(), position, 0, VERIFY_TOLERANCE, 1'b1);
        if (!quiet.disturbed(first, last, position)) problems = {problems, " no hit was read;"};
        report(name, quiet_outcome(), problems);
    endtask

    // reset asserted 7 ns after edge `edge_count`, held for three cycles, released
    task automatic reset_at(input string name, input real position, input int thr_value,
                            input int edge_count);
        string problems;
        quiet.start(position, thr_value);
        quiet.run_to(edge_count);
        #2;
        quiet.rst_n = 1'b0;
        #1;
        problems = "";
        if (quiet.d !== 7'd32 || quiet.cal !== 1'b1 || quiet.eq !== 1'b0 || quiet.done !== 1'b0
            || quiet.err !== 1'b0)
            problems = $sformatf(" in reset d %b cal %b eq %b done %b err %b;", quiet.d, quiet.cal,
                                 quiet.eq, quiet.done, quiet.err);
        repeat (3) @(posedge clk);
        quiet.release_reset();
        quiet.run_to(RUN_EDGES);
        report(name, quiet_outcome(), {problems, exact(quiet_outcome(), position, thr_value)});
    endtask

    // after err the trip moves into range and the comparator fires on hits: done stays low
    task automatic held_on_err(input string name, input real position, input real later);
        string problems;
        quiet.start(position, 0);
        quiet.run_to(RUN_EDGES);
        problems = exact(quiet_outcome(), position, 0);
        quiet.place(later);
        for (int index = 0; index < 4; index++) begin
            quiet.run_to(RUN_EDGES + (index + 1) * (HOLD_EDGES - RUN_EDGES) / 5);
            quiet.pulse(8.0);
        end
        quiet.run_to(HOLD_EDGES);
        if (quiet.done !== 1'b0 || quiet.err !== 1'b1 || quiet.done_after_err != 0)
            problems = {problems, $sformatf(" at edge %0d done %b err %b;", HOLD_EDGES, quiet.done,
                                            quiet.err)};
        report(name, quiet_outcome(), {problems, general(quiet_outcome())});
    endtask

    // channels with the cal-mode noise, one seed each, run beside the quiet one; with a code
    // one step low and no threshold the channel would fire on its own baseline, so thr is raised
    real noise_positions[NOISE_CASES] = '{20.5, 20.1, 20.9, 44.02, 9.97};
    int noise_finished = 0;

    for (genvar seed = 0; seed < SEEDS; seed++) begin : noise
        flotac_logic_lane #(
            .SEED(1000 + 17 * seed),
            .NOISE_ON(1'b1)
        ) lane (
            .clk(clk)
        );

        initial begin
            outcome_t run;
            real position;
            for (int index = 0; index < NOISE_CASES; index++) begin
                position = noise_positions[index];
                lane.start(position, NOISE_THR);
                lane.run_to(RUN_EDGES);
                run.code = int'(lane.d);
                run.cal = lane.cal;
                run.done = lane.done;
                run.err = lane.err;
                run.done_edge = lane.done_edge;
                run.err_edge = lane.err_edge;
                run.done_after_err = lane.done_after_err;
                run.unknowns = lane.unknowns;
                report($sformatf("noise seed %0d trip %.2f", 1000 + 17 * seed, position), run,
                       near(run, position, NOISE_THR, NOISE_TOLERANCE, 1'b0));
            end
            noise_finished = noise_finished + 1;
        end
    end

    initial begin
        // every code from 1 to 63, with threshold steps spread over 0 to 63
        for (int code = CODE_LOW; code <= CODE_HIGH; code++)
            plain($sformatf("trip %0d thr %0d", code, (code * 37) % 64), code - 0.5, (code * 37) % 64);

        // out of range below and above
        plain("below range, code 0 quiet", -0.5, 0);
        plain("far below range", -40.5, 7);
        plain("above range, trip 64", 63.5, 0);
        plain("above range, verify fires", 70.5, 0);
        plain("far above range", 200.5, 0);

        // the largest sums of trip and threshold: 126 with a good trip, 127 with trip 64
        plain("top threshold, trip 63 thr 63", 62.5, 63);
        plain("top threshold, trip 64 thr 63", 63.5, 63);

        // hits during trials: one read cannot move a majority of three, two can
        hits_in_trial("60 fC hit at one read of the first trial", 20.5, 0, 60.0, 1);
        hits_in_trial("8 fC hits at two reads of the first trial", 20.5, 0, 8.0, 2);
        hits_in_trial("60 fC hits at two reads of the third trial", 20.5, 2, 60.0, 2);
        hits_in_trial("30 fC hits at two reads of the fifth trial", 20.5, 4, 30.0, 2);
        hits_in_trial("8 fC hits at two reads of the last search trial", 20.5, 5, 8.0, 2);
        hits_in_trial("8 fC hits at three reads of the second trial", 45.5, 1, 8.0, 3);
        hits_in_trial("8 fC hit at the high verify", 20.5, SEARCH_BITS + 1, 8.0, 1);

        // reset during the search and after a calibration
        reset_at("reset in the fourth trial", 37.5, 5, trial_start(3) + 2);
        reset_at("reset in the low verify", 12.5, 0, trial_start(SEARCH_BITS) + 1);
        reset_at("reset after done", 50.5, 9, RUN_EDGES);

        held_on_err("done held low after err", 70.5, 20.5);

        wait (noise_finished == SEEDS);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
