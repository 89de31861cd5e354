.subckt em12t_oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
Xpull_down_a1 lower A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpull_down_a2 lower A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpull_down_b1 Y B1 lower VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xstack_a1 stack A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
Xstack_a2 Y A2 stack VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
Xpull_up_b1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.06 l=0.15
.ends
