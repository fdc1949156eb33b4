// CH2 model
`timescale 1ns / 1ps
module pdsm_ch2_model (
    input  logic ch2,
    input  real  ap,
    input  real  an,
    output real  bp,
    output real  bn
);
    // Straight while ch2 = 0, crossed while ch2 = 1
    assign bp = ch2 ? an : ap;
    assign bn = ch2 ? ap : an;
endmodule
