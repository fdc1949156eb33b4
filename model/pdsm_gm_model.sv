// gm-stage model
`timescale 1ns / 1ps
module pdsm_gm_model
    import pdsm_model_pkg::*;
(
    input  logic clk,
    input  logic ch1,
    input  real  area_early,   // V s, EMF integrals of the present tick
    input  real  area_late,
    output real  delay,        // s, the front-end phase at 42 kHz as a delay
    output real  current,      // A, mean of the tick: into vgn minus into vgp
    output real  conductance,  // S, differential output conductance
    output logic input_ended   // a tick without input has been integrated
);
    real gm, phase_deg, vos, ires, noise_nv, noise_scale, sigma;
    real late_before = 0.0;
    real noise_now, noise_before = 0.0;
    longint unsigned seed, state;
    string input_path;
    real input_record[$];
    int input_file, input_next;
    logic input_short = 1'b0;

    // Parameters, ideal by default
    initial begin
        if (!$value$plusargs("gm_us=%f", gm)) gm = 1000.0;
        if (!$value$plusargs("phase_deg=%f", phase_deg)) phase_deg = 0.0;
        if (!$value$plusargs("vos_mv=%f", vos)) vos = 0.0;
        if (!$value$plusargs("ires_na=%f", ires)) ires = 0.0;
        if (!$value$plusargs("gout_us=%f", conductance)) conductance = 0.0;
        if (!$value$plusargs("noise_nv=%f", noise_nv)) noise_nv = 0.0;
        if (!$value$plusargs("noise=%f", noise_scale)) noise_scale = 1.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        gm = gm * 1.0e-6;
        vos = vos * 1.0e-3;
        ires = ires * 1.0e-9;
        conductance = conductance * 1.0e-6;
        delay = -phase_deg / 360.0 / F_DRIVE;
        if (delay < 0.0 || delay >= T_TICK) $fatal(1, "phase_deg = %f is not a lag shorter than a tick", phase_deg);

        // White input noise held for a tick: sigma = e / sqrt(2 T)
        sigma = noise_scale * noise_nv * 1.0e-9 / $sqrt(2.0 * T_TICK);
        state = rng_seed(seed);
        noise_now = sigma * gauss(rng_next(state), rng_next(rng_next(state)));
        state = rng_next(rng_next(state));

        // Input record: one input voltage a tick, from tick 0, added to the noise
        input_ended = 1'b0;
        input_next = 0;
        if ($value$plusargs("input_noise=%s", input_path)) begin
            real value;
            input_file = $fopen(input_path, "r");
            if (input_file == 0) $fatal(1, "cannot open input_noise %s", input_path);
            while ($fscanf(input_file, "%f", value) == 1) input_record.push_back(value);
            if (!$feof(input_file)) $fatal(1, "input_noise %s holds a line that is not a number", input_path);
            $fclose(input_file);
            if (input_record.size() == 0) $fatal(1, "input_noise %s holds no value", input_path);
            noise_now = noise_now + input_record[0];
            input_next = 1;
        end
    end

    // CH1 demodulates the delayed EMF and noise: ch1 = 0 drives current into vgn
    assign current = (ch1 ? -gm : gm) * ((late_before + area_early) / T_TICK + vos
                                         + (noise_before * delay + noise_now * (T_TICK - delay)) / T_TICK) + ires;

    // Keep the late parts for the next tick, draw its noise
    always @(posedge clk) begin
        real next;
        late_before <= area_late;
        noise_before <= noise_now;
        next = 0.0;
        if (sigma > 0.0) begin
            next = sigma * gauss(rng_next(state), rng_next(rng_next(state)));
            state <= rng_next(rng_next(state));
        end
        if (input_record.size() > 0) begin
            if (input_next < input_record.size()) next = next + input_record[input_next];
            else input_short <= 1'b1;
            input_ended <= input_short;
            input_next <= input_next + 1;
        end
        noise_now <= next;
    end
endmodule
