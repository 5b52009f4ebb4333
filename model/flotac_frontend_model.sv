`timescale 1ns / 1ps

module flotac_frontend_model #(
    parameter real GAIN_MV_FC = flotac_model_params::FE_GAIN_MV_FC,
    parameter real TAU1_NS = flotac_model_params::FE_TAU1_NS,
    parameter real TAU2_NS = flotac_model_params::FE_TAU2_NS,
    parameter real TAU3_NS = flotac_model_params::FE_TAU3_NS,
    parameter real DELAY_NS = flotac_model_params::FE_DELAY_NS,
    parameter real NOISE_UV = flotac_model_params::FE_NOISE_UV,
    parameter real BL_TAU_NS = flotac_model_params::BL_TAU_NS,
    parameter int SEED = 1,
    parameter bit NOISE_ON = 1'b1
) (
    input logic hit,
    input real charge_fc,
    output real fe_mv,
    output real bl_mv
);
    localparam real SENSOR_NS = 1.2;
    localparam real FINE_NS = 0.01;
    localparam real COARSE_NS = BL_TAU_NS / 50.0;
    localparam real QUIET_MV = 1.0e-4;
    localparam int SLOTS = 8;

    real start_ns [SLOTS];
    real charge [SLOTS];
    int slot = 0;
    int seed = SEED;
    real scale = 1.0;
    real x1 = 0.0;
    real x2 = 0.0;
    real x3 = 0.0;
    real bl = 0.0;
    real noise_mv = 0.0;
    real noise_next = 0.0;
    real drive_last = 0.0;
    real fe_last = 0.0;
    real t_last = 0.0;
    real pulse_end = -1.0;
    real corner;
    real step_ns;
    event kick;

    // sensor current in fC/ns: a triangle of unit area per fC, 1.2 ns long
    function automatic real triangle(input real t);
        if (t <= 0.0 || t >= SENSOR_NS)
            return 0.0;
        if (t <= 0.5 * SENSOR_NS)
            return 4.0 * t / (SENSOR_NS * SENSOR_NS);
        return 4.0 * (SENSOR_NS - t) / (SENSOR_NS * SENSOR_NS);
    endfunction

    function automatic real sensor(input real t);
        real sum = 0.0;
        if (t >= pulse_end)
            return 0.0;
        for (int k = 0; k < SLOTS; k++)
            sum += charge[k] * triangle(t - start_ns[k]);
        return sum;
    endfunction

    // next corner of a sensor pulse after t, or a negative value if none is ahead; corners lie
    // on the 1 ps grid, so one within half a step of t has been reached
    function automatic real next_corner(input real t);
        real found = -1.0;
        real at;
        if (t >= pulse_end)
            return -1.0;
        for (int k = 0; k < SLOTS; k++)
            for (int j = 0; j < 3; j++) begin
                at = start_ns[k] + 0.5 * SENSOR_NS * j;
                if (charge[k] != 0.0 && at > t + 0.0005 && (found < 0.0 || at < found))
                    found = at;
            end
        return found;
    endfunction

    // first-order low-pass over h, input linear from u0 to u1 (exact)
    function automatic real low_pass(input real y0, input real u0, input real u1, input real tau,
                                     input real h);
        real a;
        if (tau <= 0.0)
            return u1;
        a = $exp(-h / tau);
        return a * y0 + (1.0 - a) * u0 + (u1 - u0) * (1.0 - tau / h * (1.0 - a));
    endfunction

    function automatic real gauss();
        real u1 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        real u2 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic bit fast();
        return t_last < pulse_end || magnitude(x1) + magnitude(x2) + magnitude(x3) > QUIET_MV;
    endfunction

    // the sensor's charge through three poles, the last two being the loop's, then the baseline
    task automatic advance(input real now);
        real h = now - t_last;
        real drive = scale * sensor(now);
        real y1, y2, y3, fe;
        if (h <= 0.0)
            return;
        y1 = low_pass(x1, drive_last, drive, TAU1_NS, h);
        y2 = low_pass(x2, x1, y1, TAU2_NS, h);
        y3 = low_pass(x3, x2, y2, TAU3_NS, h);
        fe = y3 + noise_mv;
        bl = low_pass(bl, fe_last, fe, BL_TAU_NS, h);
        x1 = y1;
        x2 = y2;
        x3 = y3;
        drive_last = drive;
        fe_last = fe;
        t_last = now;
    endtask

    // peak of the response to 1 fC with unit transimpedance, on the same steps
    function automatic real unit_peak();
        real peak = 0.0;
        real y1 = 0.0;
        real y2 = 0.0;
        real y3 = 0.0;
        real u0 = 0.0;
        real n1, n2, n3, u1;
        for (int n = 1; n * FINE_NS < SENSOR_NS + 20.0 * (TAU1_NS + TAU2_NS + TAU3_NS); n++) begin
            u1 = triangle(n * FINE_NS);
            n1 = low_pass(y1, u0, u1, TAU1_NS, FINE_NS);
            n2 = low_pass(y2, y1, n1, TAU2_NS, FINE_NS);
            n3 = low_pass(y3, y2, n2, TAU3_NS, FINE_NS);
            y1 = n1;
            y2 = n2;
            y3 = n3;
            u0 = u1;
            if (y3 > peak)
                peak = y3;
        end
        return peak;
    endfunction

    initial begin
        for (int k = 0; k < SLOTS; k++) begin
            start_ns[k] = 0.0;
            charge[k] = 0.0;
        end
        scale = GAIN_MV_FC / unit_peak();
        fe_mv = 0.0;
        bl_mv = 0.0;
    end

    // pulse start on the 1 ps grid, so that the steps land on its corners
    always @(posedge hit) begin
        start_ns[slot] = $rtoi(($realtime + DELAY_NS) * 1000.0 + 0.5) / 1000.0;
        charge[slot] = charge_fc;
        if (start_ns[slot] + SENSOR_NS > pulse_end)
            pulse_end = start_ns[slot] + SENSOR_NS;
        slot = (slot + 1) % SLOTS;
        noise_next = NOISE_ON ? 1.0e-3 * NOISE_UV * gauss() : 0.0;
        ->kick;
    end

    // fine steps while a pulse is under way, landing on every corner of the sensor's triangle,
    // then coarse steps while the baseline settles, then idle until the next hit; a hit cuts
    // the step short
    /* verilator lint_off ZERODLY */
    always begin
        if (fast() || magnitude(bl - fe_last) > QUIET_MV) begin
            step_ns = fast() ? FINE_NS : COARSE_NS;
            corner = next_corner(t_last);
            if (corner > 0.0 && corner - t_last < step_ns)
                step_ns = corner - t_last;
            fork
                #(step_ns);
                @(kick);
            join_any
            disable fork;
        end else
            @(kick);
        advance($realtime);
        if (noise_next != noise_mv) begin
            noise_mv = noise_next;
            fe_last = x3 + noise_mv;
        end
        if (!fast()) begin
            x1 = 0.0;
            x2 = 0.0;
            x3 = 0.0;
            noise_mv = 0.0;
            noise_next = 0.0;
            fe_last = 0.0;
        end
        fe_mv = fe_last;
        bl_mv = bl;
    end
    /* verilator lint_on ZERODLY */
endmodule
