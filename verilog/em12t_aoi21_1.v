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
        (A1 -=> Y) = (0.1836, 0.1662);
        (A2 -=> Y) = (0.1926, 0.1653);
        if (A1 == 1'b0 && A2 == 1'b0) (B1 -=> Y) = (0.1341, 0.1070);
        if (A1 == 1'b0 && A2 == 1'b1) (B1 -=> Y) = (0.1616, 0.1075);
        if (A1 == 1'b1 && A2 == 1'b0) (B1 -=> Y) = (0.1720, 0.1077);
    endspecify

endmodule
