* A cut poly column (an nfet and a pfet on different gates) and an uncut one (an inverter's pair).
.subckt cut_beside_uncut A B C X Y Z VGND VPWR VNB VPB
XN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 Z C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Z C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
