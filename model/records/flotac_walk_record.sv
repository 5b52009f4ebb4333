`timescale 1ns / 1ps

module flotac_walk_record #(
    parameter int SEED = 1
);
    import flotac_model_params::*;

    localparam real SPACING_NS = 1000.0;
    localparam real ASYMPTOTE_FC = 6000.0;
    localparam logic [6:0] CODE = 7'(TRIP_CODE + THR_2FC);

    string charges_name;
    string hits_name;
    int charges_file;
    int hits_file;
    real charge;
    real start_ns;
    real rise_ns;
    real fall_ns;
    int rises;

    logic hit = 1'b0;
    real charge_fc = 0.0;
    logic comp;
    real fe_mv;
    real bl_mv;

    logic reference_hit = 1'b0;
    logic reference_comp;
    real reference_fe_mv;
    real reference_bl_mv;

    // the hits' channel, noise on, threshold for 2 fC above the trip
    flotac_channel_model #(.SEED(SEED), .NOISE_ON(1'b1)) channel (
        .hit(hit), .charge_fc(charge_fc), .d(CODE), .cal(1'b0), .eq(1'b0), .trim_mv(0.0),
        .comp(comp), .fe_mv(fe_mv), .bl_mv(bl_mv));

    // the asymptotic time of arrival, from a noiseless hit of very large charge
    flotac_channel_model #(.SEED(SEED + 100), .NOISE_ON(1'b0)) reference (
        .hit(reference_hit), .charge_fc(ASYMPTOTE_FC), .d(CODE), .cal(1'b0), .eq(1'b0),
        .trim_mv(0.0), .comp(reference_comp), .fe_mv(reference_fe_mv), .bl_mv(reference_bl_mv));

    always @(posedge comp or posedge reference_comp) begin
        rises = rises + 1;
        if (rises == 1)
            rise_ns = $realtime;
    end

    always @(negedge comp or negedge reference_comp)
        fall_ns = $realtime;

    task automatic clear();
        rises = 0;
        rise_ns = -1.0;
        fall_ns = -1.0;
    endtask

    initial begin
        if (!$value$plusargs("charges=%s", charges_name) || !$value$plusargs("hits=%s", hits_name))
            $fatal(1, "give +charges=FILE and +hits=FILE");
        charges_file = $fopen(charges_name, "r");
        if (charges_file == 0)
            $fatal(1, "cannot read %s", charges_name);
        hits_file = $fopen(hits_name, "w");
        if (hits_file == 0)
            $fatal(1, "cannot write %s", hits_name);

        clear();
        #(SPACING_NS);
        start_ns = $realtime;
        reference_hit = 1'b1;
        #1 reference_hit = 1'b0;
        #(SPACING_NS - 1.0);
        if (rises != 1 || fall_ns < rise_ns)
            $fatal(1, "the reference hit gave %0d pulses", rises);
        $fdisplay(hits_file, "asymptote %.4f", rise_ns - start_ns);

        while ($fscanf(charges_file, "%f", charge) == 1) begin
            clear();
            charge_fc = charge;
            start_ns = $realtime;
            hit = 1'b1;
            #1 hit = 1'b0;
            #(SPACING_NS - 1.0);
            if (rises == 0)
                $fdisplay(hits_file, "miss %.6f", charge);
            else if (rises == 1 && fall_ns > rise_ns)
                $fdisplay(hits_file, "hit %.6f %.4f %.4f", charge, rise_ns - start_ns, fall_ns - rise_ns);
            else
                $fdisplay(hits_file, "pulses %0d at %.6f fC", rises, charge);
        end
        $fclose(charges_file);
        $fclose(hits_file);
        $finish;
    end
endmodule
