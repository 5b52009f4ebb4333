`timescale 1ns / 1ps

module flotac_channel_model #(
    parameter int SEED = 1,
    parameter bit NOISE_ON = 1'b1
) (
    input logic hit,
    input real charge_fc,
    input logic [6:0] d,
    input logic cal,
    input logic eq,
    input real trim_mv,
    output logic comp,
    output real fe_mv,
    output real bl_mv
);
    real pulse_mv;
    real shift_mv;
    real ref_mv;

    flotac_frontend_model #(.SEED(SEED), .NOISE_ON(NOISE_ON)) frontend (
        .hit(hit), .charge_fc(charge_fc), .fe_mv(pulse_mv), .bl_mv(bl_mv));

    flotac_dac_model dac (.d(d), .shift_mv(shift_mv));

    // the trim moves the sig side alone, as an offset that the baseline does not follow
    assign fe_mv = pulse_mv + trim_mv;
    assign ref_mv = bl_mv + shift_mv;

    flotac_disc_model #(.SEED(SEED + 1), .NOISE_ON(NOISE_ON)) disc (
        .sig_mv(fe_mv), .ref_mv(ref_mv), .cal(cal), .eq(eq), .dout(comp));
endmodule
