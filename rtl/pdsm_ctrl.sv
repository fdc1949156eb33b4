// Modulator timing and decisions
`timescale 1ns / 1ps
module pdsm_ctrl #(
    parameter int CONV_LOG2 = 17
) (
    input  logic clk,
    input  logic rst_n,       // asynchronous, active low
    input  logic etf_short,   // static, asynchronous to clk
    input  logic cmp_q,
    output logic drive,
    output logic ch1,
    output logic cmp_clk,
    output logic int_rst,
    output logic ch2,
    output logic bitstream,
    output logic period_end,
    output logic conv_end,
    output logic running      // loop running, decimator window open
);
    localparam logic [4:0] LAST_TICK = 5'd31;
    localparam logic [4:0] HALF = 5'd16;
    localparam logic [4:0] LONG_THETA0 = 5'd14, LONG_THETA1 = 5'd9;
    localparam logic [4:0] SHORT_THETA0 = 5'd11, SHORT_THETA1 = 5'd8;

    logic [4:0] tick, tick_next;
    logic       running_next;
    logic       pending, pending_next;
    logic       ref_sel, ref_next;
    logic [CONV_LOG2-1:0] period_cnt, count_next;
    logic       ch2_next;
    logic       hold, hold_next;
    logic       geometry, geometry_next;
    logic [1:0] short_sync;
    logic       short_seen;
    logic       changed;
    logic [4:0] theta_next;
    logic       strobe_next;

    assign short_seen = short_sync[1];
    assign changed = short_seen != geometry;

    // Next state
    always_comb begin
        tick_next     = tick + 5'd1;
        running_next  = running;
        pending_next  = pending;
        ref_next      = ref_sel;
        count_next    = period_cnt;
        ch2_next      = ch2;
        hold_next     = hold;
        geometry_next = geometry;

        if (tick != LAST_TICK) begin
            // Stop the loop at once on a change of geometry
            if (running && changed) begin
                running_next = 1'b0;
                pending_next = 1'b1;
            end
        end else if (pending || (running && changed)) begin
            // Restart with a whole period in reset on the new pair, as after rst_n
            running_next  = 1'b0;
            pending_next  = 1'b0;
            ref_next      = 1'b0;
            count_next    = '0;
            ch2_next      = 1'b0;
            hold_next     = 1'b0;
            geometry_next = short_seen;
        end else if (!running) begin
            // Start the loop after a period in reset
            running_next  = 1'b1;
            geometry_next = short_seen;
        end else begin
            // Take the decision as the next reference
            ref_next   = cmp_q;
            count_next = period_cnt + 1'b1;

            // Hold the integrator in reset through the first period after each CH2
            // toggle, which carries the ETF transient of the inverted drive. That
            // period's r_k is still counted and the loop state is lost at the reset,
            // which moves a reading by at most two counts in 2^17.
            hold_next = &period_cnt;
            if (&period_cnt) ch2_next = !ch2;
        end
    end

    // Reference tick and strobe of the next state
    always_comb begin
        if (geometry_next) theta_next = ref_next ? SHORT_THETA1 : SHORT_THETA0;
        else               theta_next = ref_next ? LONG_THETA1 : LONG_THETA0;
        strobe_next = running_next && (tick_next == LAST_TICK);
    end

    // Synchronise etf_short
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) short_sync <= 2'b00;
        else        short_sync <= {short_sync[0], etf_short};
    end

    // Register each output from the next state, because a decode of the tick
    // counter's bits glitches while its carries ripple
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick       <= '0;
            running    <= 1'b0;
            pending    <= 1'b0;
            ref_sel    <= 1'b0;
            period_cnt <= '0;
            hold       <= 1'b0;
            geometry   <= 1'b0;
            drive      <= 1'b1;
            ch1        <= 1'b0;
            cmp_clk    <= 1'b0;
            int_rst    <= 1'b1;
            ch2        <= 1'b0;
            conv_end   <= 1'b0;
        end else begin
            tick       <= tick_next;
            running    <= running_next;
            pending    <= pending_next;
            ref_sel    <= ref_next;
            period_cnt <= count_next;
            hold       <= hold_next;
            geometry   <= geometry_next;
            drive      <= (tick_next < HALF) ^ ch2_next;
            ch1        <= 5'(tick_next - theta_next) < HALF;
            cmp_clk    <= strobe_next;
            int_rst    <= !running_next || hold_next;
            ch2        <= ch2_next;
            conv_end   <= strobe_next && (&count_next);
        end
    end

    assign bitstream = ref_sel;
    assign period_end = cmp_clk;
endmodule
