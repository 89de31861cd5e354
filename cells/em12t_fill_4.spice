.subckt em12t_fill_4 VGND VNB VPB VPWR
.ends
