// Bench ETF model
`timescale 1ns / 1ps
module pdsm_etf_model
    import pdsm_model_pkg::*;
(
    input  logic clk,
    input  logic drive,
    input  real  delay,        // s: splits each tick into an early and a late part
    output real  area_early,   // V s: EMF integral over the tick's first T_TICK - delay
    output real  area_late,    // V s: EMF integral over its last delay
    output real  emf           // V, at the tick's start
);
    real etf_deg, etf_vpp_uv, tau, emf_gain, decay_tick;
    real x1 = 0.0, x2 = 0.0;
    real heat;
    real early1, early2, early_heat, tick1, tick2, tick_heat;

    // Area under x2 over a time s with the heater held at h is linear in the state:
    // h s + (x2 - h) tau (1 - exp(-s/tau)) + (x1 - h) tau (1 - exp(-s/tau) (1 + s/tau)).
    // These give its weights on x1, x2 and h.
    function automatic real weight1(input real s, input real t);
        return t * (1.0 - $exp(-s / t) * (1.0 + s / t));
    endfunction

    function automatic real weight2(input real s, input real t);
        return t * (1.0 - $exp(-s / t));
    endfunction

    // Peak of the steady-state response of two equal poles to a square wave
    function automatic real square_peak(input real t);
        real xh, ah, zh, y0, sp, peak;
        xh = 0.5 / F_DRIVE / t;
        ah = $exp(-xh);
        zh = (1.0 - ah) / (1.0 + ah);
        y0 = (-1.0 + ah + (1.0 + zh) * xh * ah) / (1.0 + ah);
        sp = 1.0 + (y0 - 1.0) / (1.0 + zh);
        if (sp < 0.0) sp = 0.0;
        if (sp > xh) sp = xh;
        peak = 1.0 - (1.0 + zh) * sp * $exp(-sp) + (y0 - 1.0) * $exp(-sp);
        return (peak > -y0) ? peak : -y0;
    endfunction

    // Poles for a fundamental lag of etf_deg, EMF scaled to etf_vpp_uv peak to peak
    initial begin
        if (!$value$plusargs("etf_deg=%f", etf_deg)) etf_deg = -43.8;
        if (!$value$plusargs("etf_vpp_uv=%f", etf_vpp_uv)) etf_vpp_uv = 400.0;
        if (etf_deg >= 0.0 || etf_deg <= -180.0) $fatal(1, "etf_deg = %f is outside (-180, 0)", etf_deg);
        if (etf_vpp_uv <= 0.0) $fatal(1, "etf_vpp_uv = %f is not positive", etf_vpp_uv);
        tau = $tan(-etf_deg * PI / 360.0) / (2.0 * PI * F_DRIVE);
        emf_gain = 0.5e-6 * etf_vpp_uv / square_peak(tau);
        decay_tick = $exp(-T_TICK / tau);
    end

    // Weights of the early part and of the whole tick
    always_comb begin
        early1 = weight1(T_TICK - delay, tau);
        early2 = weight2(T_TICK - delay, tau);
        early_heat = T_TICK - delay - early1 - early2;
        tick1 = weight1(T_TICK, tau);
        tick2 = weight2(T_TICK, tau);
        tick_heat = T_TICK - tick1 - tick2;
    end

    // Heater from the drive, +-1
    assign heat = drive ? 1.0 : -1.0;

    // Areas of the present tick
    assign area_early = emf_gain * (early1 * x1 + early2 * x2 + early_heat * heat);
    assign area_late = emf_gain * ((tick1 - early1) * x1 + (tick2 - early2) * x2
                                   + (tick_heat - early_heat) * heat);
    assign emf = emf_gain * x2;

    // Step both poles to the end of the tick
    always @(posedge clk) begin
        x1 <= heat + (x1 - heat) * decay_tick;
        x2 <= heat + ((x2 - heat) + (x1 - heat) * T_TICK / tau) * decay_tick;
    end
endmodule
