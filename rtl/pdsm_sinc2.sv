// pdsm_sinc2: sinc-squared decimator
`timescale 1ns / 1ps
module pdsm_sinc2 #(
    parameter int CONV_LOG2 = 17
) (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,
    input  logic sample,
    input  logic bitstream,
    input  logic conv_end,
    output logic [2*CONV_LOG2:0] reading,
    output logic ready,
    output logic valid
);
    localparam int WIDTH = 2 * CONV_LOG2 + 1;

    // Integrators and combs wrap modulo 2^WIDTH; the reading is exact because
    // full scale, 2^(2*CONV_LOG2), fits in WIDTH bits.
    logic [WIDTH-1:0] integ1, integ2;
    logic [WIDTH-1:0] integ1_next, integ2_next;
    logic [WIDTH-1:0] integ2_last, comb1_last;
    logic [WIDTH-1:0] comb1, comb2;
    logic             first_done;

    // Integrate each sample
    assign integ1_next = integ1 + WIDTH'(bitstream);
    assign integ2_next = integ2 + integ1_next;

    // Comb at each conversion end
    assign comb1 = integ2_next - integ2_last;
    assign comb2 = comb1 - comb1_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1      <= '0;
            integ2      <= '0;
            integ2_last <= '0;
            comb1_last  <= '0;
            reading     <= '0;
            ready       <= 1'b0;
            valid       <= 1'b0;
            first_done  <= 1'b0;
        end else if (clear) begin
            // Start a new window, as after reset
            integ1      <= '0;
            integ2      <= '0;
            integ2_last <= '0;
            comb1_last  <= '0;
            reading     <= '0;
            ready       <= 1'b0;
            valid       <= 1'b0;
            first_done  <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (sample) begin
                integ1 <= integ1_next;
                integ2 <= integ2_next;
                if (conv_end) begin
                    integ2_last <= integ2_next;
                    comb1_last  <= comb1;
                    reading     <= comb2;
                    ready       <= 1'b1;

                    // The first reading after reset holds one conversion, rising
                    // weights only, all in one CH2 state: valid waits for the second.
                    first_done  <= 1'b1;
                    valid       <= first_done;
                end
            end
        end
    end
endmodule
