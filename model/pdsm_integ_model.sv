// Integrator model
`timescale 1ns / 1ps
module pdsm_integ_model
    import pdsm_model_pkg::*;
(
    input  logic clk,
    input  logic int_rst,
    input  real  current,       // A, into vgn minus into vgp
    input  real  conductance,   // S, the gm-stage's differential output conductance
    output real  vop,
    output real  von
);
    real cint, gain_db, gain, vout_min, vout_max, vcm, swing;
    real leak, charge_gain, decay;
    real vdiff = 0.0;

    // Parameters, ideal by default
    initial begin
        if (!$value$plusargs("cint_pf=%f", cint)) cint = 24.0;
        if (!$value$plusargs("gain_db=%f", gain_db)) gain_db = 200.0;
        if (!$value$plusargs("vout_min=%f", vout_min)) vout_min = 0.0;
        if (!$value$plusargs("vout_max=%f", vout_max)) vout_max = 1.2;
        if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.6;
        cint = cint * 1.0e-12;
        gain = 10.0 ** (gain_db / 20.0);
        if (vout_min >= vcm || vcm >= vout_max) $fatal(1, "vcm = %f is outside the output limits", vcm);
        swing = 2.0 * ((vout_max - vcm < vcm - vout_min) ? vout_max - vcm : vcm - vout_min);
    end

    // With vgp - vgn = -vdiff/A: C_int (1 + 1/A) dvdiff/dt = current - conductance vdiff/A
    always_comb begin
        leak = conductance / (cint * (gain + 1.0));
        decay = $exp(-leak * T_TICK);
        charge_gain = (leak * T_TICK > 1.0e-9) ? (1.0 - decay) / leak : T_TICK * (1.0 - 0.5 * leak * T_TICK);
        charge_gain = charge_gain / (cint * (1.0 + 1.0 / gain));
    end

    // Step a tick, hold at the output limits, reset by the differential shorts
    always @(posedge clk) begin
        if (int_rst) vdiff <= 0.0;
        else vdiff <= limit(vdiff * decay + current * charge_gain);
    end

    function automatic real limit(input real v);
        if (v > swing) return swing;
        if (v < -swing) return -swing;
        return v;
    endfunction

    // Outputs about the common mode
    assign vop = vcm + 0.5 * vdiff;
    assign von = vcm - 0.5 * vdiff;
endmodule
