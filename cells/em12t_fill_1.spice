.subckt em12t_fill_1 VGND VNB VPB VPWR
.ends
