`timescale 1ns / 1ps

module flotac_dac_model #(
    parameter real LSB_MV = flotac_model_params::DAC_LSB_MV
) (
    input logic [6:0] d,
    output real shift_mv
);
    // the sig side carries a fixed 32 units, so the untrimmed trip sits near code 32
    localparam int SIG_UNITS = 32;

    assign shift_mv = (real'(d) - real'(SIG_UNITS)) * LSB_MV;
endmodule
