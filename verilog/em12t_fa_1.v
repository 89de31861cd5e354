// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// Mirror full adder, SUM = A ^ B ^ CIN and COUT = majority of A, B and CIN.
module em12t_fa_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    input  B,
    input  CIN,
    output COUT,
    output SUM
);

    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);

    // Delays in ns from the tt_025C_1v80 tables at 0.1220 ns and 0.0088 pF.
    specify
        if (B == 1'b0 && CIN == 1'b0) (A +=> SUM) = (0.2271, 0.3737);
        if (B == 1'b0 && CIN == 1'b1) (A +=> COUT) = (0.2746, 0.3885);
        if (B == 1'b0 && CIN == 1'b1) (A -=> SUM) = (0.5202, 0.3769);
        if (B == 1'b1 && CIN == 1'b0) (A +=> COUT) = (0.2863, 0.3749);
        if (B == 1'b1 && CIN == 1'b0) (A -=> SUM) = (0.4945, 0.4101);
        if (B == 1'b1 && CIN == 1'b1) (A +=> SUM) = (0.2701, 0.2745);
        if (A == 1'b0 && CIN == 1'b0) (B +=> SUM) = (0.2344, 0.4006);
        if (A == 1'b0 && CIN == 1'b1) (B +=> COUT) = (0.2755, 0.3831);
        if (A == 1'b0 && CIN == 1'b1) (B -=> SUM) = (0.5144, 0.3714);
        if (A == 1'b1 && CIN == 1'b0) (B +=> COUT) = (0.2752, 0.3841);
        if (A == 1'b1 && CIN == 1'b0) (B -=> SUM) = (0.4983, 0.3975);
        if (A == 1'b1 && CIN == 1'b1) (B +=> SUM) = (0.2706, 0.2911);
        if (A == 1'b0 && B == 1'b0) (CIN +=> SUM) = (0.2482, 0.4168);
        if (A == 1'b0 && B == 1'b1) (CIN +=> COUT) = (0.2694, 0.3465);
        if (A == 1'b0 && B == 1'b1) (CIN -=> SUM) = (0.4660, 0.3661);
        if (A == 1'b1 && B == 1'b0) (CIN +=> COUT) = (0.2668, 0.3563);
        if (A == 1'b1 && B == 1'b0) (CIN -=> SUM) = (0.4723, 0.3691);
        if (A == 1'b1 && B == 1'b1) (CIN +=> SUM) = (0.2748, 0.3228);
    endspecify

endmodule
