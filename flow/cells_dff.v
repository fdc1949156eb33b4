// Flip-flop map of pdsm_digital on ihp-sg13g2

module $_DFF_PN0_(input D, input C, input R, output Q);
    sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (
        .D(D),
        .CLK(C),
        .RESET_B(R),
        .Q(Q)
        );
endmodule

// Take a flip-flop that sets on reset from the inverted output of a resetting one,
// because the library has no set flip-flop outside its scan cell and the stock map
// puts an inverter between Q and the output port.
module $_DFF_PN1_(input D, input C, input R, output Q);
    wire d_n;
    $_NOT_ d_invert (.A(D), .Y(d_n));
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (
        .D(d_n),
        .CLK(C),
        .RESET_B(R),
        .Q(),
        .Q_N(Q)
        );
endmodule
