.subckt em12t_fill_8 VGND VNB VPB VPWR
.ends
