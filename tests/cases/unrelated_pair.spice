* Two nfets that share no net: their diffusions must break.
.subckt unrelated_pair A B C D E F VNB
XN0 A B C VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN1 D E F VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
