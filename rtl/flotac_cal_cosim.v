`timescale 1ns / 1ps

// one vector each way, because vlnggen reorders scalar ports
module flotac_cal_cosim (
    input  wire [8:0] i,
    output wire [10:0] o
);

    flotac_cal logic_core (
        .clk(i[8]),
        .rst_n(i[7]),
        .comp(i[6]),
        .thr(i[5:0]),
        .d(o[10:4]),
        .cal(o[3]),
        .eq(o[2]),
        .done(o[1]),
        .err(o[0])
    );

endmodule
