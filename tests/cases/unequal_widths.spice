* Two nfets in series on one net but of unequal width: they cannot share a diffusion (R11).
.subckt unequal_widths A B Y VGND VNB
XN0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ends
