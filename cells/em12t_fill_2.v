// Filler, 2 sites, with no logic.
module em12t_fill_2 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB
`endif
);
endmodule
