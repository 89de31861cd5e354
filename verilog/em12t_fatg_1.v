// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// Transmission-gate full adder, SUM = A ^ B ^ CIN and COUT = majority of A, B and CIN.
module em12t_fatg_1 (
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
        if (B == 1'b0 && CIN == 1'b0) (A +=> SUM) = (0.4581, 0.3168);
        if (B == 1'b0 && CIN == 1'b1) (A +=> COUT) = (0.0913, 0.3106);
        if (B == 1'b0 && CIN == 1'b1) (A -=> SUM) = (0.2946, 0.3193);
        if (B == 1'b1 && CIN == 1'b0) (A +=> COUT) = (0.3272, 0.0890);
        if (B == 1'b1 && CIN == 1'b0) (A -=> SUM) = (0.4271, 0.3399);
        if (B == 1'b1 && CIN == 1'b1) (A +=> SUM) = (0.3227, 0.2913);
        if (A == 1'b0 && CIN == 1'b0) (B +=> SUM) = (0.3647, 0.2670);
        if (A == 1'b0 && CIN == 1'b1) (B +=> COUT) = (0.2677, 0.2608);
        if (A == 1'b0 && CIN == 1'b1) (B -=> SUM) = (0.2450, 0.2248);
        if (A == 1'b1 && CIN == 1'b0) (B +=> COUT) = (0.3130, 0.2896);
        if (A == 1'b1 && CIN == 1'b0) (B -=> SUM) = (0.4624, 0.3256);
        if (A == 1'b1 && CIN == 1'b1) (B +=> SUM) = (0.3083, 0.3223);
        if (A == 1'b0 && B == 1'b0) (CIN +=> SUM) = (0.0910, 0.0896);
        if (A == 1'b0 && B == 1'b1) (CIN +=> COUT) = (0.0844, 0.0916);
        if (A == 1'b0 && B == 1'b1) (CIN -=> SUM) = (0.2972, 0.1519);
        if (A == 1'b1 && B == 1'b0) (CIN +=> COUT) = (0.0844, 0.0915);
        if (A == 1'b1 && B == 1'b0) (CIN -=> SUM) = (0.2972, 0.1519);
        if (A == 1'b1 && B == 1'b1) (CIN +=> SUM) = (0.0919, 0.0890);
    endspecify

endmodule
