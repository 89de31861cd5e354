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

endmodule
