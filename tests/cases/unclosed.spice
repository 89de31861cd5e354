.subckt broken A Y VGND VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
