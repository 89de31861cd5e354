* A device line split with a continuation, lengths with unit suffixes.
.subckt continued A Y VGND VNB
XN0 Y A VGND VNB
+ sky130_fd_pr__nfet_01v8 w=500n l=0.15u
.ends
