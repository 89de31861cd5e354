// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// Inverter, Y = ~A.
module em12t_inv_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    output Y
);

    assign Y = ~A;

    // Delays in ns from the tt_025C_1v80 tables at 0.1220 ns and 0.0088 pF.
    specify
        (A -=> Y) = (0.1078, 0.0936);
    endspecify

endmodule
