// Written by em12t-char: the functional model, which has no timing arc; do not edit.
`timescale 1ns / 1ps
// Tie cell, HI = 1 and LO = 0.
module em12t_tie_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output HI,
    output LO
);

    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule
