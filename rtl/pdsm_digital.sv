// pdsm_digital: modulator logic and decimator
`timescale 1ns / 1ps
module pdsm_digital #(
    parameter int CONV_LOG2 = 17
) (
    input  logic clk,
    input  logic rst_n,
    input  logic etf_short,
    input  logic cmp_q,
    output logic drive,
    output logic ch1,
    output logic cmp_clk,
    output logic int_rst,
    output logic ch2,
    output logic bitstream,
    output logic period_end,
    output logic [2*CONV_LOG2:0] reading,
    output logic reading_ready,
    output logic valid
);
    logic conv_end;
    logic running;
    logic [1:0] reset_sync;
    logic core_rst_n;

    // Assert reset at once and release it on the second clock edge, because rst_n
    // comes from outside and can rise at any time in a tick.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign core_rst_n = reset_sync[1];

    pdsm_ctrl #(.CONV_LOG2(CONV_LOG2)) u_ctrl (
        .clk, .rst_n(core_rst_n), .etf_short, .cmp_q,
        .drive, .ch1, .cmp_clk, .int_rst, .ch2, .bitstream, .period_end, .conv_end, .running
    );

    // Clear the decimator while the loop is stopped, after reset or a change of geometry
    pdsm_sinc2 #(.CONV_LOG2(CONV_LOG2)) u_sinc2 (
        .clk, .rst_n(core_rst_n), .clear(!running),
        .sample(period_end), .bitstream, .conv_end,
        .reading, .ready(reading_ready), .valid
    );
endmodule
