* em12t_inv_1 with both devices folded into two fingers of the row widths.
.subckt inv_two_fingers A VGND VNB VPB VPWR Y
Xpull_down Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.98 nf=2 l=0.15
Xpull_up Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.5 nf=2 l=0.15
.ends
