.subckt em12t_fill_2 VGND VNB VPB VPWR
.ends
