* The inverter at its first size (0.49/1.25 um), for the sizing bench's junction estimate.
.subckt sizing_inverter A VGND VNB VPB VPWR Y
Xpull_down Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.49 l=0.15
Xpull_up Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
