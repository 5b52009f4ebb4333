`timescale 1ns / 1ps
// round values for hand-computed answers, not a corner of the circuit
package flotac_model_params;
    localparam real FE_GAIN_MV_FC = 10.0;
    localparam real FE_TAU1_NS = 2.0;
    localparam real FE_TAU2_NS = 0.4;
    localparam real FE_ZETA = 0.5;
    localparam real FE_DELAY_NS = 0.2;
    localparam real FE_NOISE_UV = 1000.0;
    localparam real BL_TAU_NS = 100.0;
    localparam real DISC_OFFSET_MV = 1.0;
    localparam real DISC_DELAY_NS = 1.5;
    localparam real DISC_AREA_MV_NS = 4.0;
    localparam real CAL_AREA_MV_NS = 1.0;
    localparam real CAL_NOISE_UV = 150.0;
    localparam real CAL_TAU_NS = 50.0;
    localparam real DAC_LSB_MV = 0.5;
    localparam int TRIP_CODE = 34;
    localparam int THR_2FC = 20;
endpackage
