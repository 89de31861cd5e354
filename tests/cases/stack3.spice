* Three nfets in series, one shared diffusion, three contacted gates side by side.
.subckt stack3 G1 G2 G3 Y VGND VNB
XN0 Y G1 mid1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN1 mid1 G2 mid2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN2 mid2 G3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
