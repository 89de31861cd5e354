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

endmodule
