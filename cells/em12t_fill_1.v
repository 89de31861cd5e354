// Filler, 1 site, with no logic.
module em12t_fill_1 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB
`endif
);
endmodule
