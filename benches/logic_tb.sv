// Logic testbench around the model
`timescale 1ns / 1ps
module logic_tb;
    parameter int CONV_LOG2 = 17;

    localparam int  PERIOD_TICKS = 32;
    localparam int  LONG_THETA0 = 14, LONG_THETA1 = 9;
    localparam int  SHORT_THETA0 = 11, SHORT_THETA1 = 8;
    localparam int  N = 1 << CONV_LOG2;
    localparam int  WIDTH = 2 * CONV_LOG2 + 1;
    localparam int  OUTPUTS = 7 + WIDTH + 2;
    localparam int  SHOWN = 5;
    localparam int  SYNC_EDGES = 2;
    localparam real CLK_HALF_NS = 1.0e9 / 1.344e6 / 2.0;
    localparam real LONG_PHI0_DEG = -67.5, LONG_DEG_PER_MU = 56.25;
    localparam real SHORT_PHI0_DEG = -33.75, SHORT_DEG_PER_MU = 33.75;

    // Check groups
    localparam int CHK_CH1 = 0, CHK_DRIVE = 1, CHK_CH2 = 2, CHK_STROBE = 3, CHK_INT_RST = 4,
                   CHK_BITSTREAM = 5, CHK_READING = 6, CHK_READY = 7, CHK_VALID = 8, CHK_ETF = 9,
                   CHK_EDGE = 10, CHK_RESET = 11, GROUPS = 12;
    string group_name [GROUPS] = '{"ch1", "drive", "ch2", "cmp_clk, period_end", "int_rst",
                                   "bitstream", "reading", "reading_ready", "valid",
                                   "etf reading", "edge timing", "reset state"};
    int    group_failures [GROUPS];

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic etf_short = 1'b0;
    logic cmp_q, cmp_q_model;
    logic drive, ch1, cmp_clk, int_rst, ch2, bitstream, period_end;
    logic [WIDTH-1:0] reading;
    logic reading_ready, valid;
    real  vop, von;

    pdsm_digital #(.CONV_LOG2(CONV_LOG2)) dut (
        .clk, .rst_n, .etf_short, .cmp_q, .drive, .ch1, .cmp_clk, .int_rst, .ch2, .bitstream,
        .period_end, .reading, .reading_ready, .valid
    );

    pdsm_model analog (
        .clk, .drive, .ch1, .int_rst, .ch2, .cmp_clk, .cmp_q(cmp_q_model), .vop, .von
    );

    // Run settings
    int  conversions;
    int  reset_mid;
    int  changes;
    real etf_deg;
    real tolerance_deg;

    // Reference state, kept apart from the design's registers
    bit  in_reset;
    bit  reset_seen;
    bit  strobed;
    int  sync_edges;
    int  tick;
    int  period;
    bit  history [];
    bit  r_now;
    int  theta;
    bit  short_first, short_second, geometry_due, stopped;
    bit  ch2_due, ch1_due, drive_due, strobe_due, int_rst_due, ready_due, valid_due;
    int  readings_due;
    logic [WIDTH-1:0] reading_due;
    logic [OUTPUTS-1:0] outputs, outputs_due;
    int  readings_seen;
    real last_mu;
    bit  have_phase;
    int  unknown_outputs;
    int  failures;

    assign outputs = {drive, ch1, cmp_clk, int_rst, ch2, bitstream, period_end, reading,
                      reading_ready, valid};

    // Unknown comparator output until its first strobe after each reset
    assign cmp_q = strobed ? cmp_q_model : 1'bx;

    always #(CLK_HALF_NS) clk = ~clk;

    // Icarus pays dearly for automatic calls and for every variable that a tick
    // touches, so tasks are static and a tick is checked with one comparison.

    // Triangular weight of the sample d periods before a conversion end
    function longint weight(input int d);
        if (d < N) return d + 1;
        if (d < 2 * N) return 2 * N - 1 - d;
        return 0;
    endfunction

    // Sinc-squared reading at the end of period last, from the recorded bits
    function longint decimate(input int last);
        longint sum;
        sum = 0;
        for (int d = 0; d < 2 * N && d <= last; d++)
            sum += weight(d) * history[last - d];
        return sum;
    endfunction

    task fail(input int group, input string text);
        group_failures[group]++;
        failures++;
        if (group_failures[group] <= SHOWN)
            $display("logic_tb: FAIL %s at %0d ns, period %0d tick %0d: %s",
                     group_name[group], $time, period, tick, text);
    endtask

    task count_unknowns(input bit settled);
        int count;
        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        if (unknown_outputs < SHOWN)
            $display("logic_tb: %0d unknown output bits at %0d ns (%s)", count, $time,
                     settled ? "after a change" : "mid-tick");
        unknown_outputs += count;
    endtask

    // Set the expected levels of the tick that a rising edge starts
    task expect_tick();
        if (geometry_due) theta = r_now ? SHORT_THETA1 : SHORT_THETA0;
        else              theta = r_now ? LONG_THETA1 : LONG_THETA0;
        ch1_due = ((tick - theta + PERIOD_TICKS) % PERIOD_TICKS) < PERIOD_TICKS / 2;
        drive_due = (tick < PERIOD_TICKS / 2) ^ ch2_due;
        strobe_due = period >= 0 && !stopped && tick == PERIOD_TICKS - 1;

        // The integrator is reset before the first period, from a change of geometry,
        // and through the first period after each CH2 toggle
        int_rst_due = period < 0 || stopped || (period > 0 && period % N == 0);
        outputs_due = {drive_due, ch1_due, strobe_due, int_rst_due, ch2_due, r_now, strobe_due,
                       reading_due, ready_due, valid_due};
    endtask

    // Name each group that a mismatch touches
    task diagnose();
        if (ch1 !== ch1_due)
            fail(CHK_CH1, $sformatf("ch1 %b, theta %0d, short %b", ch1, theta, geometry_due));
        if (drive !== drive_due) fail(CHK_DRIVE, $sformatf("drive %b with ch2 %b", drive, ch2_due));
        if (ch2 !== ch2_due) fail(CHK_CH2, $sformatf("ch2 %b", ch2));
        if (cmp_clk !== strobe_due || period_end !== strobe_due)
            fail(CHK_STROBE, $sformatf("cmp_clk %b period_end %b", cmp_clk, period_end));
        if (int_rst !== int_rst_due) fail(CHK_INT_RST, $sformatf("int_rst %b", int_rst));
        if (bitstream !== r_now) fail(CHK_BITSTREAM, $sformatf("bitstream %b, r_k %b", bitstream, r_now));
        if (reading !== reading_due)
            fail(CHK_READING, $sformatf("reading %0d, decimated %0d", reading, reading_due));
        if (reading_ready !== ready_due) fail(CHK_READY, $sformatf("reading_ready %b", reading_ready));
        if (valid !== valid_due)
            fail(CHK_VALID, $sformatf("valid %b after %0d readings", valid, readings_due));
    endtask

    // Start a new conversion: a period in reset, r_0 = 0, CH2 low
    task restart_conversion();
        period = -1;
        stopped = 1'b0;
        ch2_due = 1'b0;
        geometry_due = short_second;
        history[0] = 1'b0;
        r_now = 1'b0;
    endtask

    // Track the reference on each rising edge
    always @(posedge clk) begin
        if (in_reset || sync_edges > 0) begin
            if (!in_reset) sync_edges--;
            tick = 0;
            period = -1;
            r_now = 1'b0;
            ch2_due = 1'b0;
            ready_due = 1'b0;
            stopped = 1'b0;
            geometry_due = 1'b0;
            short_first = 1'b0;
            short_second = 1'b0;
            expect_tick();
        end else if (reset_seen) begin
            ready_due = 1'b0;

            // Hold the decimator clear on every edge that finds the loop stopped
            if (period < 0 || stopped) begin
                readings_due = 0;
                reading_due = '0;
                valid_due = 1'b0;
            end

            if (tick == PERIOD_TICKS - 1) begin
                tick = 0;

                // Take r_(k+1) from the comparator at the end of period k
                if (period >= 0 && !stopped) begin
                    if (cmp_q !== 1'b0 && cmp_q !== 1'b1)
                        fail(CHK_BITSTREAM, "comparator decision unknown at the period end");
                    history[period + 1] = cmp_q;
                    if ((period + 1) % N == 0) begin
                        readings_due++;
                        reading_due = decimate(period);
                        ready_due = 1'b1;
                        valid_due = readings_due >= 2;
                        ch2_due = !ch2_due;
                    end
                end

                // Restart on a change of geometry seen by the end of a running period
                if (stopped || (period >= 0 && short_second != geometry_due)) begin
                    restart_conversion();
                end else begin
                    if (period < 0) geometry_due = short_second;
                    period++;
                    r_now = history[period];
                end
            end else begin
                tick++;

                // Stop the loop from the tick after the change is seen
                if (period >= 0 && short_second != geometry_due) stopped = 1'b1;
            end

            // Pass etf_short through two flip-flops
            short_second = short_first;
            short_first = etf_short;
            expect_tick();
        end
    end

    always @(posedge cmp_clk) if (!in_reset) strobed = 1'b1;

    // Check every output in the middle of each tick
    always @(negedge clk) begin
        if (reset_seen) begin
            if ($isunknown(outputs)) count_unknowns(1'b0);
            if (in_reset) begin
                if (reading !== '0 || reading_ready !== 1'b0 || valid !== 1'b0 || int_rst !== 1'b1
                    || ch2 !== 1'b0 || bitstream !== 1'b0 || cmp_clk !== 1'b0 || period_end !== 1'b0)
                    fail(CHK_RESET, "outputs not in their reset state");
            end else if (outputs !== outputs_due) begin
                diagnose();
            end
        end
    end

    // Record each reading
    always @(posedge reading_ready) begin
        if (reset_seen && !in_reset) begin
            readings_seen++;
            $display("logic_tb: reading %0d at period %0d: %0d, valid %b, decimated %0d",
                     readings_seen, period, reading, valid, reading_due);
            if (valid === 1'b1) begin
                last_mu = real'(reading) / real'(longint'(1) << (2 * CONV_LOG2));
                have_phase = 1'b1;
            end
        end
    end

    // Allow output changes only on a clock edge or a reset
    realtime last_event = 0;
    always @(posedge clk or negedge rst_n) last_event = $realtime;

    always @(outputs) begin
        if (reset_seen) begin
            if ($realtime != last_event)
                fail(CHK_EDGE, "an output changed between clock edges");

            // Count once the time step has settled, not between its delta cycles
            #0.001;
            if ($isunknown(outputs)) count_unknowns(1'b1);
        end
    end

    // Apply reset away from the clock edges
    task apply_reset();
        @(negedge clk);
        #(CLK_HALF_NS / 3.0);
        rst_n = 1'b0;
        in_reset = 1'b1;
        reset_seen = 1'b1;
        strobed = 1'b0;
        #1;
        if (reading !== '0 || valid !== 1'b0 || reading_ready !== 1'b0)
            fail(CHK_RESET, "decimator not cleared at once by rst_n");
        repeat (5) @(negedge clk);
        history = new[(conversions + 1) * N + 1];
        readings_due = 0;
        reading_due = '0;
        valid_due = 1'b0;
        sync_edges = SYNC_EDGES;
        #(CLK_HALF_NS / 3.0);
        rst_n = 1'b1;
        in_reset = 1'b0;
    endtask

    // Change the geometry away from the clock edges, in a given tick
    task change_geometry(input int at_tick);
        do @(negedge clk); while (tick != at_tick);
        #(CLK_HALF_NS / 3.0);
        etf_short = !etf_short;
        $display("logic_tb: etf_short %b at %0d ns, period %0d tick %0d", etf_short, $time,
                 period, tick);
    endtask

    // Tick of each change: mid-period, then the synchroniser handing it over on the
    // last three edges of a period
    function int change_tick(input int change);
        case (change % 4)
            0: return 10;
            1: return 28;
            2: return 29;
            default: return 30;
        endcase
    endfunction

    task run_periods(input int periods);
        repeat (periods * PERIOD_TICKS) @(negedge clk);
    endtask

    // Check that a run gave its readings and decode the last valid one with the pair in use
    task check_run(input string part);
        real phi0, span, phase_deg;
        if (readings_seen != conversions)
            fail(CHK_READY, $sformatf("%0d readings %s, %0d due", readings_seen, part, conversions));
        if (!have_phase) begin
            fail(CHK_ETF, $sformatf("no valid reading %s", part));
        end else begin
            phi0 = etf_short ? SHORT_PHI0_DEG : LONG_PHI0_DEG;
            span = etf_short ? SHORT_DEG_PER_MU : LONG_DEG_PER_MU;
            phase_deg = phi0 + span * last_mu;
            $display("logic_tb: decoded phase %.4f deg %s (%0s pair), etf %.4f deg", phase_deg, part,
                     etf_short ? "short" : "long", etf_deg);
            if (phase_deg - etf_deg > tolerance_deg || etf_deg - phase_deg > tolerance_deg)
                fail(CHK_ETF, $sformatf("decoded %.4f deg %s against etf %.4f deg",
                                        phase_deg, part, etf_deg));
        end
        readings_seen = 0;
        have_phase = 1'b0;
    endtask

    initial begin
        int short_start;
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 3;
        if (!$value$plusargs("reset_mid=%d", reset_mid)) reset_mid = 1;
        if (!$value$plusargs("changes=%d", changes)) changes = 0;
        if (!$value$plusargs("etf_short=%d", short_start)) short_start = 0;
        if (!$value$plusargs("etf_deg=%f", etf_deg)) etf_deg = -40.0;
        if (!$value$plusargs("tolerance_deg=%f", tolerance_deg)) tolerance_deg = 1.5;
        etf_short = short_start != 0;
        $display("logic_tb: CONV_LOG2 %0d, %0d conversions, etf %.2f deg, etf_short %b, %0d changes, second reset %0d",
                 CONV_LOG2, conversions, etf_deg, etf_short, changes, reset_mid);

        // Reset, then run whole conversions
        #(7 * CLK_HALF_NS);
        apply_reset();
        run_periods(conversions * N + 2);
        check_run("after reset");

        // Change the geometry inside a conversion
        for (int change = 0; change < changes; change++) begin
            run_periods(N / 2 + 3);
            readings_seen = 0;
            have_phase = 1'b0;
            change_geometry(change_tick(change));
            run_periods(conversions * N + 3);
            check_run($sformatf("after change %0d", change + 1));
        end

        // Reset again inside a conversion
        if (reset_mid) begin
            run_periods(N / 2 + 3);
            readings_seen = 0;
            have_phase = 1'b0;
            apply_reset();
            run_periods(conversions * N + 2);
            check_run("after the second reset");
        end

        for (int group = 0; group < GROUPS; group++)
            $display("logic_tb: check %s: %0d failures", group_name[group], group_failures[group]);
        $display("logic_tb: done, failures %0d, unknown_outputs %0d", failures, unknown_outputs);
        $finish;
    end
endmodule
