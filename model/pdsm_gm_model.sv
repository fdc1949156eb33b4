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
    output real  conductance   // S, differential output conductance
);
    real gm, phase_deg, vos, ires, noise_nv, noise_scale, sigma;
    real late_before = 0.0;
    real noise_now;
    longint unsigned seed, state;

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
    end

    // CH1 demodulates the delayed EMF: ch1 = 0 drives current into vgn
    assign current = (ch1 ? -gm : gm) * ((late_before + area_early) / T_TICK + vos + noise_now) + ires;

    // Keep the late part for the next tick, draw its noise
    always @(posedge clk) begin
        late_before <= area_late;
        if (sigma > 0.0) begin
            noise_now <= sigma * gauss(rng_next(state), rng_next(rng_next(state)));
            state <= rng_next(rng_next(state));
        end
    end
endmodule
