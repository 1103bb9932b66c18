`timescale 1ns / 1ns

// one vector each way because vlnggen reorders the ports of a verilator build
// in = {clk, rst_n, therm[14:0]}
module lace_encoder_cosim (
    input  [16:0] in,
    output [3:0]  out
);

    lace_encoder encoder (
        .clk   (in[16]),
        .rst_n (in[15]),
        .en    (1'b1),
        .therm (in[14:0]),
        .code  (out),
        .ready ()
    );

endmodule
