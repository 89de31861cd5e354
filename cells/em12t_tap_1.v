// Well tap and row end cap, with no logic.
module em12t_tap_1 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND
`endif
);
endmodule
