`timescale 1ns / 1ps
// tsc_phase_gen behind one input and one output vector, the form that d_cosim's Icarus shim reads.
// The shim takes the first node of each bracket in the deck as the vector's top bit.
module ladder_phase_gen (
    input  [6:0] in,
    output [1:0] out
);

    tsc_phase_gen generator (
        .clk   (in[0]),
        .width (in[5:1]),
        .rst_n (in[6]),
        .phi1  (out[0]),
        .phi2  (out[1])
    );

endmodule
