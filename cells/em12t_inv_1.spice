.subckt em12t_inv_1 A VGND VNB VPB VPWR Y
Xpull_down Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
Xpull_up Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
