.subckt em12t_aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
Xstack_a1 Y A1 stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xstack_a2 stack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpull_down_b1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpull_up_a1 upper A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
Xpull_up_a2 upper A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
Xpull_up_b1 Y B1 upper VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
.ends
