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

endmodule
