// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// AND-OR-invert, Y = !((A1 & A2) | B1).
module em12t_aoi21_1 (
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

    assign Y = ~((A1 & A2) | B1);

    // Delays in ns from the tt_025C_1v80 tables at 0.1220 ns and 0.0088 pF.
    specify
        (A1 -=> Y) = (0.1839, 0.1666);
        (A2 -=> Y) = (0.1919, 0.1646);
        if (A1 == 1'b0 && A2 == 1'b0) (B1 -=> Y) = (0.1343, 0.1071);
        if (A1 == 1'b0 && A2 == 1'b1) (B1 -=> Y) = (0.1619, 0.1076);
        if (A1 == 1'b1 && A2 == 1'b0) (B1 -=> Y) = (0.1722, 0.1078);
    endspecify

endmodule
