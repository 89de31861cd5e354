.subckt em12t_tie_1 HI LO VGND VNB VPB VPWR
Xhold_low low low VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdrive_hi HI low VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xhold_high high high VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdrive_lo LO high VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
