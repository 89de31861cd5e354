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

endmodule
