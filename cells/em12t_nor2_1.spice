.subckt em12t_nor2_1 A B VGND VNB VPB VPWR Y
Xpull_down_a Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpull_down_b Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xstack_a stack A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
Xstack_b Y B stack VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
.ends
