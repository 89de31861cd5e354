// Written by em12t-char: the functional model with delays; do not edit.
`timescale 1ns / 1ps
// Buffer, X = A.
module em12t_buf_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    output X
);

    assign X = A;

    // Delays in ns from the tt_025C_1v80 tables at 0.1220 ns and 0.0088 pF.
    specify
        (A +=> X) = (0.1512, 0.1527);
    endspecify

endmodule
