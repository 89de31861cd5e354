.subckt em12t_nand2_1 A B VGND VNB VPB VPWR Y
Xstack_a Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
Xstack_b stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
Xpull_up_a Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
Xpull_up_b Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
.ends
