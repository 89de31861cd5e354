// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// Two-input AND, X = A & B.
module em12t_and2_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    input  B,
    output X
);

    assign X = A & B;

    // Delays in ns from the tt_025C_1v80 tables at 0.1220 ns and 0.0088 pF.
    specify
        (A +=> X) = (0.1814, 0.1573);
        (B +=> X) = (0.1820, 0.1667);
    endspecify

endmodule
