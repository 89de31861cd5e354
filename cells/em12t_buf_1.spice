.subckt em12t_buf_1 A VGND VNB VPB VPWR X
Xin_down a_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
Xin_up a_b A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.76 l=0.15
Xout_down X a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
Xout_up X a_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.76 l=0.15
.ends
