// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// Two-input NAND, Y = !(A & B).
module em12t_nand2_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    input  B,
    output Y
);

    assign Y = ~(A & B);

    // Delays in ns from the tt_025C_1v80 tables at 0.1220 ns and 0.0088 pF.
    specify
        (A -=> Y) = (0.1180, 0.1052);
        (B -=> Y) = (0.1255, 0.1040);
    endspecify

endmodule
