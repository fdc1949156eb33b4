// pdsm_ctrl for ngspice's d_cosim
`timescale 1ns / 1ps
module pdsm_ctrl_cosim #(
    parameter int CONV_LOG2 = 17,
    parameter bit ETF_SHORT = 1'b0
) (
    input  logic [2:0] din,   // {cmp_q, rst_n, clk}
    output logic [6:0] dout   // {period_end, bitstream, ch2, int_rst, cmp_clk, ch1, drive}
);
    // d_cosim needs one input and one output vector
    pdsm_ctrl #(.CONV_LOG2(CONV_LOG2)) u_ctrl (
        .clk(din[0]), .rst_n(din[1]), .etf_short(ETF_SHORT), .cmp_q(din[2]),
        .drive(dout[0]), .ch1(dout[1]), .cmp_clk(dout[2]), .int_rst(dout[3]),
        .ch2(dout[4]), .bitstream(dout[5]), .period_end(dout[6]), .conv_end(), .running()
    );
endmodule
