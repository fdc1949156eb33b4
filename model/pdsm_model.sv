// Analog front end model
`timescale 1ns / 1ps
module pdsm_model (
    input  logic clk,
    input  logic drive,
    input  logic ch1,
    input  logic int_rst,
    input  logic ch2,
    input  logic cmp_clk,
    output logic cmp_q,
    output real  vop,
    output real  von
);
    real delay, area_early, area_late, emf;
    real current, conductance;
    logic input_ended;
    real cp, cn;

    pdsm_etf_model u_etf (
        .clk, .drive, .delay, .area_early, .area_late, .emf
    );

    pdsm_gm_model u_gm (
        .clk, .ch1, .area_early, .area_late, .delay, .current, .conductance, .input_ended
    );

    pdsm_integ_model u_integ (
        .clk, .int_rst, .current, .conductance, .vop, .von
    );

    pdsm_ch2_model u_ch2 (
        .ch2, .ap(vop), .an(von), .bp(cp), .bn(cn)
    );

    pdsm_comp_model u_comp (
        .clk(cmp_clk), .inp(cp), .inn(cn), .q(cmp_q)
    );
endmodule
