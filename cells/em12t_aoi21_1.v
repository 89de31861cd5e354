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

endmodule
