// pdsm_ctrl: timing and decision logic of the phase-domain delta-sigma modulator.
//
// One drive period = 32 ticks of the bench clock (1.344 MHz, 11.25 deg a tick).
//   drive   high in ticks 0..15, inverted while ch2 = 1 (heater drive to the ETF).
//   ch1     demodulating chopper: high for 16 ticks from tick theta(ref),
//           theta0 = 14 (phi0 = -67.5 deg), theta1 = 9 (phi1 = -11.25 deg).
//   cmp_clk comparator strobe, high in tick 31.
//   int_rst integrator reset: high from reset until the first period boundary
//           after rst_n is released, so the loop starts at a period boundary.
//   ch2     slow chopper: toggles once per conversion of 2^CONV_LOG2 periods.
//   bitstream = ref, the reference applied in the current period (r_k):
//           r_0 = 0 after reset, r_(k+1) = the comparator's decision at the end of period k.
// The comparator decides at the rising edge of cmp_clk (start of tick 31) and holds q,
// so q is sampled at the tick 31 -> 0 boundary.
`timescale 1ns / 1ps
module pdsm_ctrl #(
    parameter int CONV_LOG2 = 17
) (
    input  logic clk,
    input  logic rst_n,      // asynchronous, active low
    input  logic cmp_q,      // comparator decision: 1 selects phi1 for the next period
    output logic drive,
    output logic ch1,
    output logic cmp_clk,
    output logic int_rst,
    output logic ch2,
    output logic bitstream,
    output logic period_end, // one tick wide, in tick 31: a new bitstream sample follows
    output logic conv_end    // with the period_end that ends a conversion; ch2 toggles after it
);
    localparam logic [4:0] THETA0 = 5'd14;
    localparam logic [4:0] THETA1 = 5'd9;

    logic [4:0] tick;
    logic       running;
    logic       ref_sel;
    logic [CONV_LOG2-1:0] period_cnt;
    logic       ch2_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick       <= '0;
            running    <= 1'b0;
            ref_sel    <= 1'b0;
            period_cnt <= '0;
            ch2_q      <= 1'b0;
        end else begin
            tick <= tick + 5'd1;
            if (tick == 5'd31) begin
                running <= 1'b1;
                if (running) begin
                    ref_sel    <= cmp_q;
                    period_cnt <= period_cnt + 1'b1;
                    if (&period_cnt) ch2_q <= ~ch2_q;
                end
            end
        end
    end

    logic [4:0] theta;
    logic [4:0] phase;
    assign theta = ref_sel ? THETA1 : THETA0;
    assign phase = tick - theta;  // modulo 32

    always_comb begin
        drive      = (tick < 5'd16) ^ ch2_q;
        ch1        = (phase < 5'd16);
        cmp_clk    = running && (tick == 5'd31);
        int_rst    = !running;
        ch2        = ch2_q;
        bitstream  = ref_sel;
        period_end = running && (tick == 5'd31);
        conv_end   = period_end && (&period_cnt);
    end
endmodule
