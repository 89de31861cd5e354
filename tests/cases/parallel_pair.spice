* Two nfets with the same gate and the same diffusion nets: interchangeable fingers.
.subckt parallel_pair A Y VGND VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
