* An nfet and a pfet that share no net, so their columns never share a diffusion.
.subckt unrelated_nfet_pfet A B C D E F VNB VPB
XN0 A B C VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 D E F VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
