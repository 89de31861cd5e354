.subckt em12t_tap_1 VGND VPWR
.ends
