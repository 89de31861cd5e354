// Mirror full adder, SUM = A ^ B ^ CIN and COUT = majority of A, B and CIN.
module em12t_fa_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    input  B,
    input  CIN,
    output COUT,
    output SUM
);

    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);

endmodule
