// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// Two-input NOR, Y = !(A | B).
module em12t_nor2_1 (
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

    assign Y = ~(A | B);

    // Delays in ns from the tt_025C_1v80 tables at 0.1220 ns and 0.0088 pF.
    specify
        (A -=> Y) = (0.1738, 0.1153);
        (B -=> Y) = (0.1623, 0.1070);
    endspecify

endmodule
