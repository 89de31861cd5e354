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
        if (B == 1'b0 && CIN == 1'b0) (A +=> SUM) = (0.2424, 0.3965);
        if (B == 1'b0 && CIN == 1'b1) (A +=> COUT) = (0.2657, 0.3739);
        if (B == 1'b0 && CIN == 1'b1) (A -=> SUM) = (0.5302, 0.3994);
        if (B == 1'b1 && CIN == 1'b0) (A +=> COUT) = (0.2765, 0.3589);
        if (B == 1'b1 && CIN == 1'b0) (A -=> SUM) = (0.5042, 0.4315);
        if (B == 1'b1 && CIN == 1'b1) (A +=> SUM) = (0.2882, 0.2971);
        if (A == 1'b0 && CIN == 1'b0) (B +=> SUM) = (0.2465, 0.4173);
        if (A == 1'b0 && CIN == 1'b1) (B +=> COUT) = (0.2704, 0.3760);
        if (A == 1'b0 && CIN == 1'b1) (B -=> SUM) = (0.5322, 0.3977);
        if (A == 1'b1 && CIN == 1'b0) (B +=> COUT) = (0.2684, 0.3740);
        if (A == 1'b1 && CIN == 1'b0) (B -=> SUM) = (0.5141, 0.4223);
        if (A == 1'b1 && CIN == 1'b1) (B +=> SUM) = (0.2873, 0.3114);
        if (A == 1'b0 && B == 1'b0) (CIN +=> SUM) = (0.2589, 0.4280);
        if (A == 1'b0 && B == 1'b1) (CIN +=> COUT) = (0.2650, 0.3402);
        if (A == 1'b0 && B == 1'b1) (CIN -=> SUM) = (0.4865, 0.3933);
        if (A == 1'b1 && B == 1'b0) (CIN +=> COUT) = (0.2621, 0.3504);
        if (A == 1'b1 && B == 1'b0) (CIN -=> SUM) = (0.4924, 0.3971);
        if (A == 1'b1 && B == 1'b1) (CIN +=> SUM) = (0.2883, 0.3386);
    endspecify

endmodule
