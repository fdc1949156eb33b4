// Comparator model
`timescale 1ns / 1ps
module pdsm_comp_model
    import pdsm_model_pkg::*;
(
    input  logic clk,
    input  real  inp,
    input  real  inn,
    output logic q
);
    real offset, noise_uv, noise_scale;
    longint unsigned seed, state;

    // Parameters, ideal by default
    initial begin
        q = 1'b0;
        if (!$value$plusargs("cmp_vos_mv=%f", offset)) offset = 0.0;
        if (!$value$plusargs("cmp_noise_uv=%f", noise_uv)) noise_uv = 0.0;
        if (!$value$plusargs("noise=%f", noise_scale)) noise_scale = 1.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        offset = offset * 1.0e-3;
        noise_uv = noise_scale * noise_uv * 1.0e-6;
        state = rng_seed(~seed);
    end

    // Decide at the rising edge, q = 1 when inp - inn exceeds the offset.
    // The inputs are read 1 ns after the edge, where the integrator's step of the same
    // clock edge has settled in every simulator.
    always @(posedge clk) begin
        #1;
        q = (inp - inn > offset + noise_uv * gauss(rng_next(state), rng_next(rng_next(state))));
        state = rng_next(rng_next(state));
    end
endmodule
