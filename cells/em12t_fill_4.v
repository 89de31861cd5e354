// Filler, 4 sites, with no logic.
module em12t_fill_4 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB
`endif
);
endmodule
