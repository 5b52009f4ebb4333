`timescale 1ns / 1ps

module flotac_frontend_model #(
    parameter real GAIN_MV_FC = flotac_model_params::FE_GAIN_MV_FC,
    parameter real TAU1_NS = flotac_model_params::FE_TAU1_NS,
    parameter real TAU2_NS = flotac_model_params::FE_TAU2_NS,
    parameter real ZETA = flotac_model_params::FE_ZETA,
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
    localparam real DECAY_NS = 0.1;
    localparam real PAST_PEAK_NS = 3.0;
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
    real v2 = 0.0;
    real bl = 0.0;
    real noise_mv = 0.0;
    real noise_next = 0.0;
    real drive_last = 0.0;
    real fe_last = 0.0;
    real t_last = 0.0;
    real pulse_end = -1.0;
    real fine_end = -1.0;
    real peak_ns = 0.0;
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

    // second-order section (natural time constant TAU2_NS, damping ZETA) over h by the
    // trapezoidal rule, input linear from u0 to u1; the fine and decay steps are short against
    // its period (2 ns and more)
    task automatic pair(inout real position, inout real speed, input real u0, input real u1,
                        input real h);
        real w = 1.0 / TAU2_NS;
        real determinant = 1.0 + h * ZETA * w + 0.25 * h * h * w * w;
        real explicit_position = position + 0.5 * h * speed;
        real explicit_speed = (1.0 - h * ZETA * w) * speed
                              - 0.5 * h * w * w * position + 0.5 * h * w * w * (u0 + u1);
        position = ((1.0 + h * ZETA * w) * explicit_position + 0.5 * h * explicit_speed)
                   / determinant;
        speed = (explicit_speed - 0.5 * h * w * w * explicit_position) / determinant;
    endtask

    function automatic real gauss();
        real u1 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        real u2 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic bit fast();
        return t_last < pulse_end || magnitude(x1) + magnitude(x2) + magnitude(TAU2_NS * v2) > QUIET_MV;
    endfunction

    // the sensor's charge through the transimpedance's pole and the loop's pair, then the
    // baseline
    task automatic advance(input real now);
        real h = now - t_last;
        real drive = scale * sensor(now);
        real y1, fe;
        if (h <= 0.0)
            return;
        y1 = low_pass(x1, drive_last, drive, TAU1_NS, h);
        pair(x2, v2, x1, y1, h);
        fe = x2 + noise_mv;
        bl = low_pass(bl, fe_last, fe, BL_TAU_NS, h);
        x1 = y1;
        drive_last = drive;
        fe_last = fe;
        t_last = now;
    endtask

    // peak of the response to 1 fC with unit transimpedance, on the same steps, and its time
    task automatic unit_peak(output real peak, output real at_ns);
        real y1 = 0.0;
        real y2 = 0.0;
        real speed = 0.0;
        real u0 = 0.0;
        real n1, u1;
        peak = 0.0;
        at_ns = 0.0;
        for (int n = 1; n * FINE_NS < SENSOR_NS + 10.0 * (TAU1_NS + TAU2_NS); n++) begin
            u1 = triangle(n * FINE_NS);
            n1 = low_pass(y1, u0, u1, TAU1_NS, FINE_NS);
            pair(y2, speed, y1, n1, FINE_NS);
            y1 = n1;
            u0 = u1;
            if (y2 > peak) begin
                peak = y2;
                at_ns = n * FINE_NS;
            end
        end
    endtask

    initial begin : setup
        real peak;
        for (int k = 0; k < SLOTS; k++) begin
            start_ns[k] = 0.0;
            charge[k] = 0.0;
        end
        unit_peak(peak, peak_ns);
        scale = GAIN_MV_FC / peak;
        fe_mv = 0.0;
        bl_mv = 0.0;
    end

    // pulse start on the 1 ps grid, so that the steps land on its corners
    always @(posedge hit) begin
        start_ns[slot] = $rtoi(($realtime + DELAY_NS) * 1000.0 + 0.5) / 1000.0;
        charge[slot] = charge_fc;
        if (start_ns[slot] + SENSOR_NS > pulse_end)
            pulse_end = start_ns[slot] + SENSOR_NS;
        if (start_ns[slot] + peak_ns + PAST_PEAK_NS > fine_end)
            fine_end = start_ns[slot] + peak_ns + PAST_PEAK_NS;
        slot = (slot + 1) % SLOTS;
        noise_next = NOISE_ON ? 1.0e-3 * NOISE_UV * gauss() : 0.0;
        ->kick;
    end

    // fine steps while a pulse rises and peaks (and the comparator decides), landing on every
    // corner of the sensor's triangle, longer ones while it decays, coarse ones while the
    // baseline settles, then idle until the next hit; a hit cuts the step short
    /* verilator lint_off ZERODLY */
    always begin
        if (fast() || magnitude(bl - fe_last) > QUIET_MV) begin
            if (t_last < fine_end)
                step_ns = FINE_NS;
            else
                step_ns = fast() ? DECAY_NS : COARSE_NS;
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
            fe_last = x2 + noise_mv;
        end
        if (!fast()) begin
            x1 = 0.0;
            x2 = 0.0;
            v2 = 0.0;
            noise_mv = 0.0;
            noise_next = 0.0;
            fe_last = 0.0;
        end
        fe_mv = fe_last;
        bl_mv = bl;
    end
    /* verilator lint_on ZERODLY */
endmodule
