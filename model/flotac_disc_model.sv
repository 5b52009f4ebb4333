`timescale 1ns / 1ps

module flotac_disc_model #(
    parameter real OFFSET_MV = flotac_model_params::DISC_OFFSET_MV,
    parameter real DELAY_NS = flotac_model_params::DISC_DELAY_NS,
    parameter real AREA_MV_NS = flotac_model_params::DISC_AREA_MV_NS,
    parameter real CAL_AREA_MV_NS = flotac_model_params::CAL_AREA_MV_NS,
    parameter real CAL_NOISE_UV = flotac_model_params::CAL_NOISE_UV,
    parameter real CAL_TAU_NS = flotac_model_params::CAL_TAU_NS,
    parameter int SEED = 2,
    parameter bit NOISE_ON = 1'b1
) (
    input real sig_mv,
    input real ref_mv,
    input logic cal,
    input logic eq,
    output logic dout
);
    // inputs that change within 200 ps of their last change are the front end's samples of a
    // continuous pulse and are taken as linear in between; longer gaps are held values
    localparam real SAMPLE_NS = 0.2;
    localparam real NOISE_STEP_NS = CAL_TAU_NS / 10.0;
    localparam real NOISE_KEEP = $exp(-NOISE_STEP_NS / CAL_TAU_NS);

    int seed = SEED;
    real noise_mv = 0.0;
    real overdrive_last = 0.0;
    real t_last = 0.0;
    real area = 0.0;
    logic decided = 1'b0;
    logic equalised = 1'b0;
    logic calibrating = 1'b0;
    int plan = 0;
    int wake = 0;
    logic started = 1'b0;

    initial dout = 1'b0;

    function automatic real gauss();
        real u1 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        real u2 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // with the cal capacitor in, the first stage decides small overdrives by an area of its own;
    // the later stages, and so the delay, are the same in both modes
    function automatic real area_needed();
        return cal ? CAL_AREA_MV_NS : AREA_MV_NS;
    endfunction

    function automatic real overdrive();
        return sig_mv - ref_mv - OFFSET_MV + noise_mv;
    endfunction

    // the first stage decides once the overdrive's area since it turned towards the other
    // state reaches AREA_MV_NS; the output follows DELAY_NS later
    /* verilator lint_off ZERODLY */
    task automatic decide(input real t0, input real t1, input real a, input real b);
        real start = t0;
        real level = a;
        real sense, near_end, far_end, stop, span, piece, remaining, quadratic, discriminant;
        real root, t_fire;
        while (start < t1) begin
            sense = decided ? -1.0 : 1.0;
            near_end = sense * level;
            far_end = sense * b;
            if (near_end <= 0.0 && far_end <= 0.0) begin
                area = 0.0;
                return;
            end
            if (near_end <= 0.0) begin
                area = 0.0;
                start = start + (t1 - start) * (-near_end) / (far_end - near_end);
                level = 0.0;
                near_end = 0.0;
            end
            stop = far_end < 0.0 ? start + (t1 - start) * near_end / (near_end - far_end) : t1;
            span = stop - start;
            far_end = far_end < 0.0 ? 0.0 : far_end;
            piece = 0.5 * (near_end + far_end) * span;
            if (area + piece < area_needed() * (1.0 - 1.0e-12)) begin
                area = stop < t1 ? 0.0 : area + piece;
                return;
            end
            remaining = area_needed() - area;
            quadratic = span > 0.0 ? (far_end - near_end) / (2.0 * span) : 0.0;
            discriminant = near_end * near_end + 4.0 * quadratic * remaining;
            root = 2.0 * remaining / (near_end + $sqrt(discriminant > 0.0 ? discriminant : 0.0));
            t_fire = start + root;
            level = level + (b - level) * root / (t1 - start);
            start = t_fire;
            decided = !decided;
            area = 0.0;
            // a decision found late (the law changed with cal) reaches the output at once
            dout <= #(t_fire + DELAY_NS > $realtime ? t_fire + DELAY_NS - $realtime : 0.0) decided;
        end
    endtask

    task automatic evaluate();
        real now = $realtime;
        real level = overdrive();
        real sense, wait_ns;
        if (!equalised && now > t_last)
            decide(t_last, now, overdrive_last, now - t_last <= SAMPLE_NS ? level : overdrive_last);
        equalised = eq;
        calibrating = cal;
        if (eq)
            area = 0.0;
        overdrive_last = level;
        t_last = now;

        // when the inputs hold still, wake when the area would be reached (at least 1 ps on, so
        // that a wake rounded early cannot repeat at the same time)
        plan = plan + 1;
        sense = decided ? -1.0 : 1.0;
        if (!eq && sense * level > 0.0) begin
            wait_ns = (area_needed() - area) / (sense * level);
            wake <= #(wait_ns > 0.001 ? wait_ns : 0.001) plan;
        end
    endtask

    // a wake planned before the last change is stale and changes nothing
    always begin
        if (!started || wake == plan || overdrive() != overdrive_last || eq != equalised
            || cal != calibrating)
            evaluate();
        started = 1'b1;
        @(sig_mv, ref_mv, noise_mv, cal, eq, wake);
    end

    // cal-mode noise: a first-order process, restarted from zero by eq as the cal capacitor is
    // shorted
    always begin
        if (!cal || !NOISE_ON) begin
            noise_mv = 0.0;
            @(posedge cal);
        end else if (eq) begin
            noise_mv = 0.0;
            @(negedge eq);
        end else begin
            fork
                #(NOISE_STEP_NS);
                @(posedge eq, negedge cal);
            join_any
            disable fork;
            if (cal && !eq)
                noise_mv = noise_mv * NOISE_KEEP +
                           1.0e-3 * CAL_NOISE_UV * $sqrt(1.0 - NOISE_KEEP * NOISE_KEEP) * gauss();
        end
    end
    /* verilator lint_on ZERODLY */
endmodule
