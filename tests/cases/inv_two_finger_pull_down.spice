* An inverter whose pull-down has two fingers and its pull-up one, so one gate column holds only an nfet.
.subckt inv_two_finger_pull_down A VGND VNB VPB VPWR Y
Xpull_down Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.98 nf=2 l=0.15
Xpull_up Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
