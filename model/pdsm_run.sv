// Model run: pdsm_digital around pdsm_model
`timescale 1ns / 1ps
module pdsm_run #(
    parameter int CONV_LOG2 = 17
);
    import pdsm_model_pkg::*;

    localparam realtime HALF_TICK = T_TICK * 1.0e9 / 2.0;
    localparam longint PROGRESS_PERIODS = 64'd1 << 17;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic etf_short;
    logic cmp_q, drive, ch1, cmp_clk, int_rst, ch2, bitstream, period_end;
    logic [2*CONV_LOG2:0] reading;
    logic reading_ready, valid;
    real vop, von;

    longint periods, ones, max_periods, bits_shown, readings, max_readings, valid_readings, strobes;
    real vop_min, vop_max, von_min, von_max;
    string bits;

    logic cmp_q_model, replay_bit = 1'b0;
    string replay;
    bit replaying;

    pdsm_digital #(.CONV_LOG2(CONV_LOG2)) u_digital (
        .clk, .rst_n, .etf_short, .cmp_q,
        .drive, .ch1, .cmp_clk, .int_rst, .ch2, .bitstream, .period_end,
        .reading, .reading_ready, .valid
    );

    pdsm_model u_model (
        .clk, .drive, .ch1, .int_rst, .ch2, .cmp_clk, .cmp_q(cmp_q_model), .vop, .von
    );

    // A replayed bitstream (+replay=0110...) stands in for the comparator's decisions
    assign cmp_q = replaying ? replay_bit : cmp_q_model;

    // Clock rising at every tick boundary, reset released at 2.5 ticks
    always #(HALF_TICK) clk = ~clk;

    // Geometry from +etf_short=1, set before reset is released
    initial begin
        int short_arg;
        if (!$value$plusargs("etf_short=%d", short_arg)) short_arg = 0;
        etf_short = short_arg != 0;
    end

    initial begin
        if (!$value$plusargs("periods=%d", max_periods)) max_periods = 64;
        if (!$value$plusargs("readings=%d", max_readings)) max_readings = 0;
        if (!$value$plusargs("bits=%d", bits_shown)) bits_shown = 0;
        replaying = $value$plusargs("replay=%s", replay);
        if (replaying && replay.len() == 0) $fatal(1, "+replay holds no bits");
        periods = 0;
        ones = 0;
        readings = 0;
        valid_readings = 0;
        strobes = 0;
        bits = "";
        vop_min = 1.0e9;
        vop_max = -1.0e9;
        von_min = 1.0e9;
        von_max = -1.0e9;
        #(5.0 * HALF_TICK) rst_n = 1'b1;
    end

    // Log when the integrator reset releases, where a transistor run's input record is
    // aligned
    always @(negedge int_rst) $display("reset_release_ns = %.3f", $realtime);

    // Count the bitstream r_k at the end of every period
    always @(posedge clk) begin
        if (period_end) begin
            if (periods < bits_shown) bits = {bits, bitstream ? "1" : "0"};
            periods <= periods + 1;
            ones <= ones + bitstream;
            if ((periods + 1) % PROGRESS_PERIODS == 0)
                $display("run: %0d periods, mu %.6f", periods + 1, real'(ones + bitstream) / real'(periods + 1));
        end
    end

    // Track the integrator outputs once the reset has released
    always @(posedge clk) begin
        if (!int_rst) begin
            if (vop < vop_min) vop_min = vop;
            if (vop > vop_max) vop_max = vop;
            if (von < von_min) von_min = von;
            if (von > von_max) von_max = von;
        end
    end

    // Log the differential integrator state at the strobes of the periods shown, read as
    // the comparator reads it, 1 ns after the edge
    always @(posedge cmp_clk) begin
        #1;
        if (u_model.input_ended && strobes < bits_shown)
            $fatal(1, "the input record ended before strobe %0d", strobes);
        if (strobes < bits_shown) $display("state %0d = %.9f", strobes, vop - von);

        // Decide r_(k+1) of the replay at strobe k, where the comparator would
        if (replaying) begin
            if (strobes + 1 < replay.len() && replay[strobes + 1] != "0" && replay[strobes + 1] != "1")
                $fatal(1, "+replay holds %s, not a bit", replay.substr(strobes + 1, strobes + 1));
            replay_bit = (strobes + 1 < replay.len()) && replay[strobes + 1] == "1";
        end
        strobes = strobes + 1;
    end

    // Log every reading
    always @(posedge clk) begin
        if (reading_ready) begin
            $display("reading %0d = %0d valid %0d", readings, reading, valid);
            readings <= readings + 1;
            if (valid) valid_readings <= valid_readings + 1;
        end
    end

    // Stop after the periods or the valid readings asked for
    always @(negedge clk) begin
        if ((max_readings == 0 && periods >= max_periods)
            || (max_readings > 0 && valid_readings >= max_readings)) begin
            if (bits_shown > 0) $display("bits: %s", bits);
            $display("periods = %0d", periods);
            $display("ones = %0d", ones);
            $display("mu = %.9f", real'(ones) / real'(periods));
            $display("vop_min = %.6f", vop_min);
            $display("vop_max = %.6f", vop_max);
            $display("von_min = %.6f", von_min);
            $display("von_max = %.6f", von_max);
            $display("valid_readings = %0d", valid_readings);
            $finish;
        end
    end
endmodule
