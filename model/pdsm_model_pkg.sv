// Model constants and noise generator
`timescale 1ns / 1ps
package pdsm_model_pkg;
    localparam real F_DRIVE = 42.0e3;
    localparam int  TICKS = 32;
    localparam real T_TICK = 1.0 / (F_DRIVE * TICKS);
    localparam real PI = 3.141592653589793;
    localparam real K_BOLTZMANN = 1.380649e-23;

    // xorshift64 step and its scrambled output as a uniform in (0, 1)
    function automatic longint unsigned rng_next(input longint unsigned state);
        longint unsigned x;
        x = state;
        x ^= x >> 12;
        x ^= x << 25;
        x ^= x >> 27;
        return x;
    endfunction

    function automatic real rng_uniform(input longint unsigned state);
        longint unsigned m;
        m = (state * 64'h2545F4914F6CDD1D) >> 11;
        return (real'(m) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller on two successive states; a zero seed would stick, so it becomes one
    function automatic longint unsigned rng_seed(input longint unsigned seed);
        return rng_next((seed == 0) ? 64'd1 : seed * 64'h9E3779B97F4A7C15);
    endfunction

    function automatic real gauss(input longint unsigned first, input longint unsigned second);
        return $sqrt(-2.0 * $ln(rng_uniform(first))) * $cos(2.0 * PI * rng_uniform(second));
    endfunction
endpackage
