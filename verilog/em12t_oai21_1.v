// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// OR-AND-invert, Y = !((A1 | A2) & B1).
module em12t_oai21_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A1,
    input  A2,
    input  B1,
    output Y
);

    assign Y = ~((A1 | A2) & B1);

    // Delays in ns from the tt_025C_1v80 tables at 0.1220 ns and 0.0088 pF.
    specify
        (A1 -=> Y) = (0.1893, 0.1641);
        (A2 -=> Y) = (0.1783, 0.1496);
        if (A1 == 1'b0 && A2 == 1'b1) (B1 -=> Y) = (0.1083, 0.1435);
        if (A1 == 1'b1 && A2 == 1'b0) (B1 -=> Y) = (0.1091, 0.1612);
        if (A1 == 1'b1 && A2 == 1'b1) (B1 -=> Y) = (0.1081, 0.1241);
    endspecify

endmodule
